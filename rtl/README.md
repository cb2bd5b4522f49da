# domainclock_ctrl

The control logic is one module, `domainclock_ctrl`, with a small two-flop synchroniser module beside it. It has two clock domains. ref_clk runs the sequencer, the registers and every decision. fb_clk runs only a free-running 4-bit Gray counter and the reference watchdog. ref_clk samples the Gray counter every cycle through two flops, and the difference between successive samples gives the fb_clk edges seen in each ref_clk cycle. Every count in the logic (search trials, lock, self-test) is a sum of those steps, so a window's count is good to one edge whichever way a coincident edge resolves.

rst_n is asserted asynchronously and released in each domain through a two-flop synchroniser on that domain's clock. enable works the same way on the sequencer: its fall clears the sequencer, the flags and the counts at once, and its rise is released through two ref_clk flops (run_n). rst_n clears run_n too, so a reset powers down in the same order as enable's fall (see Power-down). vwin_hi, vwin_lo, vwin_far_hi and vwin_far_lo are synchronised into ref_clk by two flops each. fb_clk does not run until the first search trial, so fb_clk's domain stays in reset until then.

## Sequence

| State | Outputs | Leaves when |
|---|---|---|
| OFF | everything low; div_rst_n stays high until the power-down hold has ended | run_n high (START) |
| START | bias_en, vco_en, hold, div_rst_n low, band 32 | START_CYCLES have passed (RELEASE with CTRL.manual_band, else SEARCH) |
| SEARCH | bias_en, vco_en, hold, trial bands | the band is chosen (RELEASE), or calibration fails or the search overruns (CAL_FAIL) |
| RELEASE | pump_en | after one cycle |
| ACQUIRE | pump_en | lock qualifies (LOCKED), or ACQUIRE_CYCLES plus one qualification length pass (CAL_FAIL) |
| LOCKED | pump_en, lock, out_en, track_en with CTRL.track_en | loss of lock (LOST) |
| LOST | pump_en; lock, out_en, bist_done and bist_pass low; lol_seen set | CTRL.auto_recal after a settled lock, or CTRL.recal (SEARCH from band 32); lol_seen written with 1 (ACQUIRE); in manual band every exit goes to ACQUIRE on the band in use |
| CAL_FAIL | bias_en, vco_en, hold, cal_fail | CTRL.recal (START) |

enable low sends every state to OFF without waiting for a clock. CTRL.recal sends every state but OFF and LOST to START. lock, out_en and track_en are registered from the next state, while div_rst_n falls with the present one and rises on entry to RELEASE. When the loop leaves LOCKED, out_en therefore falls at least one ref_clk cycle before the first divider reset of a re-search.

LOST is there so that a slipping loop cannot come back by itself. A loop whose varactor has run out of reach would otherwise qualify, slip two counts and qualify again every few tens of microseconds, with a self-test pass each time. Every way out of LOST runs a full qualification, and entry to LOCKED starts a new self-test, before out_en rises again.

With auto_recal (the default) the sequencer searches again at once, but only when the lost lock had lasted a settled lock, 65,535 cycles (655 us) or more. A loss sooner than that waits in LOST with the pump running, as it does with auto_recal cleared, until software clears lol_seen or writes recal. A loop pinned 0.05 % off therefore raises lock once, while a loss weeks into a lock still recovers by itself, however long lol_seen has been left set. The length of the lock is read from the state timer, which stands at its ceiling after 65,535 cycles, and is kept for LOST in one flop.

In manual band every exit from LOST (auto_recal, recal or lol_seen) goes to ACQUIRE on the band in use when lock was lost, because walks may have moved it from the written one. A recal written in any other state goes through START and takes the written band.

An undefined trial phase sends the sequencer to OFF, and from there it starts again. All eight state codes are used, so an undefined state cannot occur, but the decode still sends any other code to OFF. A search that has not ended after 10,376 cycles, twice its longest length, ends in CAL_FAIL.

## Power-down

out_en falls first, and vco_en and bias_en follow after a short hold, so that outdrv's gate still sees clk1g6 edges while it closes. The sequencer's own bias_en and vco_en fall with out_en, but the ports are held high while out_en's register is still high after two flops on fb_clk and after two flops on ref_clk. Whichever chain lets go first ends the hold, which gives 10 to 20 ns, or 16 to 32 clk1g6 periods, because fb_clk is clk1g6 divided by 16. The hold only exists after a lock, since only out_en's fall starts it. Where out_en was low (reset, START, SEARCH, CAL_FAIL) both chains are low already, and vco_en and bias_en fall with enable, so an oscillator that never ran cannot hold the power-down.

The fb_clk chain is what makes this work with the reference stopped, and the ref_clk chain covers an oscillator that has died in lock. div_rst_n is left out of enable's clear, and in OFF it stays released until the hold has ended, so the divider keeps fb_clk going until the oscillator stops. A reference that stops within one period of enable's fall therefore cannot reset the divider and leave the oscillator on. Note that with both clocks stopped the hold ends only when one of them returns.

rst_n takes the same path. It clears run_n, and so out_en, lock, pump_en and the flags at once, while vco_en and bias_en wait for the hold. div_rst_n and the band are cleared by rst_n only once the hold has ended, and the hold's own four flops have no reset at all, because a reset would end the hold. out_en's register is low from reset on, so each chain clears on its own clock, and one running clock clears the hold. At power-up with rst_n low the flops are unknown until two ref_clk edges have passed, which the reset test checks with fb_clk stopped.

In the logic bench the oscillator went off 17.0 ns after enable fell in lock for every reference stop from 0 to 30 ns after the fall (ref_stop_after_enable_fall_0_to_30ns), and 14.1 and 14.6 ns after enable fell with the reference already stopped (ref_stop_enable_fall_3 and ref_stop_enable_fall_12). rst_n in lock, mid-walk and mid-self-test turned the oscillator off 17.0, 10.0 and 17.0 ns after out_en fell, with band and div_rst_n unchanged until then. All of these are loop model runs with the Verilated RTL. A rise of enable while ref_clk is stopped is not seen until ref_clk returns, and then the sequencer starts from START with a new search.

## Band search

Each trial holds div_rst_n low for two cycles, waits four cycles (eight in the first trial, so that fb_clk's reset synchroniser has let go), then counts fb_clk over 512 ref_clk cycles. The count is compared in the next cycle and acted on in the one after, which keeps the comparisons out of the sequencer's timing paths. The six trials set the band's bits from the top. A count above 512 keeps the bit, since the band is still too fast and a higher code is slower. The result is then counted over 1024 cycles, and so is its neighbour on the side its error points to (the next code when it runs fast). The band with the smaller error is kept. A count equal to the target keeps the bit, and equal errors keep the slower band, when TIE_SLOWER is 1 (the default). With TIE_SLOWER at 0 both ties go the other way.

Calibration fails when any trial counts no fb_clk edge, when the chosen band is more than CAL_LIMIT counts off in 1024 cycles, or when the search overruns. CAL_LIMIT is 4 counts (0.39 %, 12.5 MHz at 3.2 GHz). The nearest band is at most half a step (about 5 MHz) plus one count off, and the varactor reaches 17 to 32 MHz a side, so at least 4.5 MHz is left for drift before the band walk takes over. A search takes at most 5,188 ref_clk cycles (51.9 us).

## Lock and self-test

The lock detector sums fb_clk edges less ref_clk cycles from the start of qualification. Lock qualifies when the sum has stayed within one count for 2^LOCK_WINDOW cycles, and an accumulated difference of two restarts the qualification. In LOCKED the same sum carries on, and two counts either way is a loss of lock, so a slow steady slip is caught however long it takes. The slip is registered and acted on one cycle later. LOCK_WINDOW is copied whenever the detector is idle, so a write made during a qualification takes effect at the next one. A loop pinned 0.05 % off qualifies and is then lost within about 4,000 cycles.

The self-test starts on entry to LOCKED and on CTRL.bist_start. It sums fb_clk edges less ref_clk cycles over BIST_WINDOW x 16 cycles, and the window fails when the magnitude of the sum reaches BIST_TOL. The sum goes to BIST_ERROR at the end of the window and is judged in the next cycle. With CTRL.bist_repeat the windows run back to back, and bist_pass stays low after any failed window until bist_start or a new lock. bist_start clears bist_done and bist_pass and starts a new window.

Leaving LOCKED clears bist_done and bist_pass, so LOST never shows a result. A window cut short by the loss leaves its partial sum in BIST_ERROR. Note that the self-test's window cannot flag a steady frequency error before the lock detector does, since both act on two counts of the same sampled count. A divided clock 0.5 % off trips the lock detector 2 to 4 us after the fault, before the default 5.12 us window ends, and the switch then reads lock low with lol_seen set, not a failed self-test.

## Watchdog

ref_clk drives a 2-bit Gray count that fb_clk samples through two flops. When that sample has not changed for twelve fb_clk cycles (at most sixteen after the last ref_clk edge, with the synchroniser), the watchdog sets ref_lost, which clears lock, out_en, bist_pass and track_en at once through gates at the outputs. It lets go after eight ref_clk edges have come back, which leaves ref_clk time to see it, set STATUS.ref_lost and treat it as a loss of lock.

## Band walk

In LOCKED with CTRL.track_en, a walk is due when exactly one of vwin_hi and vwin_lo has been high for 64 cycles and no walk has been made for TRACK.holdoff x 256 cycles. vwin_hi lowers the band code by one (a higher frequency) and vwin_lo raises it. At band 0 with vwin_hi, or band 63 with vwin_lo, no walk is made and STATUS.track_limit is set. With CTRL.track_hold a due walk waits with STATUS.walk_request high, and goes as soon as track_hold is cleared. It also goes once vwin's outer flag on the walk's side (vwin_far_hi with vwin_hi, vwin_far_lo with vwin_lo) is high, because a walk costs a few ps of one period and a loss of lock costs the clock. The outer pair sits at vdd/2 +- 0.42 V, inside the pump window, so the walk goes before the loop can slip. The lock detector's sum cannot serve for this, because a static phase offset can rest it at one count, and the next count is already a loss of lock. OFF, START and SEARCH clear the hold-off timer, and the flag timer runs only while tracking.

In the logic bench a held walk went at the outer flag and kept lock with a static fb_clk offset of 100 ps early, 100 ps late and 1 ns late (cases walk_held_fb_*) as vctrl drifted up. Three cases that drift vctrl down are listed misses (see Checks).

## Registers

Every register is 16 bits. Writes take effect on the ref_clk edge that samples reg_write, and reg_rdata is combinational from reg_addr. Registers are cleared by rst_n only, never by enable. Bits not listed read as 0.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 recal, 1 bist_start | W, self-clearing, read as 0 | 0 |
| | | 2 manual_band | RW | 0 |
| | | 3 auto_recal | RW | 1 |
| | | 4 bist_repeat | RW | 0 |
| | | 5 track_en | RW | 1 |
| | | 6 track_hold | RW | 0 |
| 1 | STATUS | 0 lock, 1 cal_done, 2 cal_fail, 3 bist_done, 4 bist_pass | R | 0 |
| | | 5 lol_seen, 6 ref_lost, 7 track_limit | R, write 1 to clear | 0 |
| | | 8 walk_request, 9 out_en | R | 0 |
| 2 | BAND | [5:0] band in use | R | 32 |
| | | [13:8] manual band (written at [5:0]) | RW | 32 |
| 3 | BIST_WINDOW | [15:0] window in units of 16 ref_clk cycles (0 counts as 1) | RW | 32 |
| 4 | BIST_TOL | [7:0] tolerance in counts, writes below 2 are raised to 2 | RW | 2 |
| 5 | BIST_ERROR | [15:0] signed count error of the last window, saturating | R | 0 |
| 6 | LOCK_WINDOW | [3:0] log2 of the qualification length, clamped to 4..14 on write, used from the next qualification | RW | 10 |
| 7 | TRACK | [7:0] walks since lock, saturating at 255 | R | 0 |
| | | [15:8] walk hold-off in units of 256 ref_clk cycles, writes of 0 are raised to 1 | RW | 4 |

BIST_TOL is held at 2 or more because the count sample is good only to one count, so a tolerance of 0 or 1 would fail a correct clock. A hold-off of 0 would let walks follow each other every 64 cycles, faster than the loop settles.

cal_done is set when the search (or the manual band) hands over to RELEASE, and cleared in OFF, START, SEARCH and CAL_FAIL. lol_seen is set by every loss of lock in LOCKED, ref_lost when the watchdog's flag reaches ref_clk, and track_limit when a walk is due at the end of the bank. Writing lol_seen with 1 while the sequencer waits in LOST also sends it to ACQUIRE.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| START_CYCLES | 200 | ref_clk cycles in START (2 us) |
| ACQUIRE_CYCLES | 4000 | ref_clk cycles allowed in ACQUIRE on top of one qualification length (40 us) |
| CAL_LIMIT | 4 | largest error of the chosen band in counts over 1024 cycles |
| TIE_SLOWER | 1 | ties in the search go to the slower band |

## Timing

ref_clk (100 MHz) and fb_clk (up to 112.5 MHz) are asynchronous, so the two clock groups are declared asynchronous and no path between them is timed. The crossings are the 4-bit Gray count (fb_clk to ref_clk), the 2-bit Gray count of ref_clk (ref_clk to fb_clk) and the watchdog flag (fb_clk to ref_clk), each through two flops. The watchdog flag also gates lock, out_en, bist_pass and track_en directly at the outputs, which is a path from an fb_clk flop to those ports. The power-down hold on vco_en and bias_en is an AND of an fb_clk flop and a ref_clk flop, so those two ports also have paths from both domains, and out_en's register crosses to fb_clk through two flops. The same AND, ORed with ref_clk's reset, is the asynchronous clear of div_rst_n and the band. It can only fall while rst_n is low and is constant high otherwise, so that clear does not glitch. rst_n, enable and the four vwin flags are asynchronous inputs, and enable drives the asynchronous clear of run_n's synchroniser through an AND with ref_clk's reset. run_n's clear is not timed against ref_clk, so a register kept on rst_n alone (div_rst_n, band, the registers and the sticky STATUS bits) can see its input change just before an edge when enable falls. It then resolves either way once, which is harmless because every block it drives is being switched off, and START sets the band again. The register port is timed against ref_clk, and reg_rdata is combinational from reg_addr.

## Checks

`make rtl-lint` runs Verilator's lint with -Wall and synthesises the RTL in Yosys through both read_verilog and read_slang, failing on any latch. `make reset-test` runs the Icarus reset test, which checks every output for X or Z after reset with fb_clk stopped and with it running. The logic bench (`sh benches/logic/run.sh`, the command bench `logic`) runs the reset test and then the Verilated RTL closed around the loop model. The bench's own Verilated builds make trial_phase and search_step writable (`benches/logic/probe.vlt`), so that two cases can write the spare trial phase and rewind a search that would otherwise end. Every case of the logic bench also checks a set of rules on every clock edge and every change of enable or rst_n: out_en never high without lock, lock and bist_pass never high with out_en low, no divider reset while out_en is high, and vco_en and bias_en never falling while out_en is high or less than 5 ns (8 clk1g6 periods) after it fell.

The bench prints `failures`, `cases` and `listed_misses`. A listed miss is a case that fails for a known reason with its own row in the pending list. Its failed checks go to `listed_misses` rather than `failures`, so that a planted fault still shows in `failures`, and a listed case that passes counts as a failure until it is taken off the list. The listed misses are three held walks with vctrl drifting down: walk_held_fb_late_1ns_falling, walk_held_fb_late_100ps_falling and walk_held_fb_early_1ns_falling. The bench's flags are vctrl compared at the clock edges, and the leak that sets the offset drops across R1 between the pump's pulses (56 mV at 2 uA for 100 ps, 0.56 V at 20 uA for 1 ns). With fb_clk late the flags see vctrl at the end of the up pulse, so vwin_far_lo never reaches the logic while the mean of vctrl is past it and the walk waits (there is no slip, since only the up source is in use). With fb_clk 1 ns early vctrl dips to the pump window's edge at 0.40 V in the down pulses before the outer flag rises, and lock is lost. A 1 ns offset from a leak moves vctrl by more than the 80 mV between the outer pair and the pump window, and the rising case with fb_clk 1 ns late passes because the flags see vctrl at its peak there. vwin's own response (25 to 84 ns) to such a ripple was not simulated.
