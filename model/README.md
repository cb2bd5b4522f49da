# Loop model

The loop model is a C++17 event-driven simulator of the domainclock loop. It is built by `make model` into `build/model/`, and `make model-test` runs its own tests.

## Small-signal loop

`build/model/loopgain PARAMS` evaluates the third-order type-II loop

    G(s) = Icp/(2 pi) Z(s) (2 pi Kvco / s) / N exp(-s div_delay_s)
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

with Icp the mean of icp_up_a and icp_dn_a, and prints:

| figure | meaning |
|---|---|
| bandwidth_mhz | closed-loop -3 dB frequency of G/(1+G) |
| phase_margin_deg | 180 degrees plus the phase of G at the crossover |
| crossover_mhz | frequency where abs(G) is 1 |
| peaking_db | largest gain of G/(1+G), 0 when it has none |

It exits with status 1 and a message naming the file and line when the parameter file is bad.

## Parameter file

One `key = value` a line in SI units, `#` starts a comment. Every key below is required, and an unknown, missing, repeated or non-numeric key is an error.

| key | meaning |
|---|---|
| fref_hz | reference frequency |
| n_div | feedback division ratio (32) |
| icp_up_a, icp_dn_a | pump up and down currents |
| icp_leak_a | leakage into vctrl, positive charges it |
| r1_ohm, c1_f, c2_f | filter (C2 includes the vctrl parasitics) |
| vdd_v | supply |
| f0_hz | oscillator frequency at vc0_v |
| vc0_v | vctrl where f0_hz and kvco_hz_v are taken |
| kvco_hz_v | oscillator gain at vc0_v |
| kvco2_hz_v2 | second-order term, f = f0 + kvco (v - vc0) + kvco2 (v - vc0)^2 |
| pfd_reset_s | width of the PFD's reset pulse |
| div_delay_s | fb_clk delay after the oscillator edge that ends the count |
| vctrl_min_v, vctrl_max_v | pump window |

The typical case in `tests/cases/model/tt.params` gives a crossover of 1.18 MHz, a bandwidth of 1.73 MHz and 65.1 degrees of margin.
