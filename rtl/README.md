# domainclock_ctrl

The control logic is one module, `domainclock_ctrl`, with a small two-flop synchroniser module beside it. It has two clock domains. ref_clk runs the sequencer, the registers and every decision. fb_clk runs only a free-running 4-bit Gray counter and the reference watchdog. ref_clk samples the Gray counter every cycle through two flops, and the difference between successive samples gives the fb_clk edges seen in each ref_clk cycle. Every count in the logic (search trials, lock, self-test) is a sum of those steps, so a window's count is good to one edge whichever way a coincident edge resolves.

rst_n is asserted asynchronously and released in each domain through a two-flop synchroniser on that domain's clock. enable, vwin_hi and vwin_lo are synchronised into ref_clk by two flops each. fb_clk does not run until the first search trial, so fb_clk's domain stays in reset until then.

## Sequence

| State | Outputs | Leaves when |
|---|---|---|
| OFF | everything low, div_rst_n low | enable high |
| START | bias_en, vco_en, hold, div_rst_n low, band 32 | START_CYCLES have passed (to RELEASE with CTRL.manual_band, else SEARCH) |
| SEARCH | bias_en, vco_en, hold, trial bands | the band is chosen (RELEASE), or calibration fails (CAL_FAIL) |
| RELEASE | pump_en | after one cycle |
| ACQUIRE | pump_en | lock qualifies (LOCKED), or ACQUIRE_CYCLES plus one qualification length pass (CAL_FAIL) |
| LOCKED | pump_en, lock, out_en, track_en with CTRL.track_en | loss of lock (START with CTRL.auto_recal, else ACQUIRE on the same band) |
| CAL_FAIL | bias_en, vco_en, hold, cal_fail | CTRL.recal (START) |

enable low sends every state to OFF, and CTRL.recal sends every state but OFF to START. lock, out_en and track_en are registered from the next state, while div_rst_n is registered from the present one. When the loop leaves LOCKED, out_en therefore falls one ref_clk cycle before the first divider reset of a re-search.

## Band search

Each trial holds div_rst_n low for two cycles, waits four cycles (eight in the first trial, so that fb_clk's reset synchroniser has let go), then counts fb_clk over 512 ref_clk cycles. The count is compared in the next cycle and acted on in the one after, which keeps the comparisons out of the sequencer's timing paths. The six trials set the band's bits from the top. A count above 512 keeps the bit, since the band is still too fast and a higher code is slower. The result is then counted over 1024 cycles, and so is its neighbour on the side its error points to (the next code when it runs fast). The band with the smaller error is kept. A count equal to the target keeps the bit, and equal errors keep the slower band, when TIE_SLOWER is 1 (the default). With TIE_SLOWER at 0 both ties go the other way.

Calibration fails when any trial counts no fb_clk edge, or when the chosen band is more than CAL_LIMIT counts off in 1024 cycles. CAL_LIMIT is 4 counts (0.39 %, 12.5 MHz at 3.2 GHz). The nearest band is at most half a step (about 5 MHz) plus one count off, and the varactor reaches 17 to 32 MHz a side, so at least 4.5 MHz is left for drift before the band walk takes over. A search takes at most 5,188 ref_clk cycles (51.9 us).

## Lock and self-test

The lock detector sums fb_clk edges less ref_clk cycles from the start of qualification. Lock qualifies when the sum has stayed within one count for 2^LOCK_WINDOW cycles, and an accumulated difference of two restarts the qualification. In LOCKED the same sum carries on, and two counts either way is a loss of lock, so a slow steady slip is caught however long it takes. The slip is registered and acted on one cycle later. A loop pinned 0.05 % off qualifies and is then lost within about 4,000 cycles.

The self-test starts on entry to LOCKED and on CTRL.bist_start. It sums fb_clk edges less ref_clk cycles over BIST_WINDOW x 16 cycles, and the window fails when the magnitude of the sum reaches BIST_TOL. The sum goes to BIST_ERROR at the end of the window and is judged in the next cycle. With CTRL.bist_repeat the windows run back to back, and bist_pass stays low after any failed window until bist_start or a new lock. bist_done and bist_pass clear on bist_start and on leaving LOCKED, and a window cut short by a loss of lock leaves its partial error in BIST_ERROR.

## Watchdog

ref_clk drives a 2-bit Gray count that fb_clk samples through two flops. When that sample has not changed for twelve fb_clk cycles (at most sixteen after the last ref_clk edge, with the synchroniser), the watchdog sets ref_lost, which clears lock, out_en, bist_pass and track_en at once through gates at the outputs. It lets go after eight ref_clk edges have come back, which leaves ref_clk time to see it, set STATUS.ref_lost and treat it as a loss of lock.

## Band walk

In LOCKED with CTRL.track_en, a walk is due when exactly one of vwin_hi and vwin_lo has been high for 64 cycles and no walk has been made for TRACK.holdoff x 256 cycles. vwin_hi lowers the band code by one (a higher frequency) and vwin_lo raises it. At band 0 with vwin_hi, or band 63 with vwin_lo, no walk is made and STATUS.track_limit is set. With CTRL.track_hold a due walk waits with STATUS.walk_request high, and goes as soon as track_hold is cleared. OFF, START and SEARCH clear the hold-off timer, and the flag timer runs only while tracking.

## Registers

Every register is 16 bits. Writes take effect on the ref_clk edge that samples reg_write, and reg_rdata is combinational from reg_addr.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | CTRL | 0 recal, 1 bist_start | W, read as 0 | 0 |
| | | 2 manual_band, 3 auto_recal, 4 bist_repeat | RW | 0 |
| | | 5 track_en | RW | 1 |
| | | 6 track_hold | RW | 0 |
| 1 | STATUS | 0 lock, 1 cal_done, 2 cal_fail, 3 bist_done, 4 bist_pass | R | 0 |
| | | 5 lol_seen, 6 ref_lost, 7 track_limit | R, write 1 to clear | 0 |
| | | 8 walk_request | R | 0 |
| 2 | BAND | [5:0] band in use | R | 32 |
| | | [13:8] manual band (written at [5:0]) | RW | 32 |
| 3 | BIST_WINDOW | [15:0] window in units of 16 ref_clk cycles (0 counts as 1) | RW | 32 |
| 4 | BIST_TOL | [7:0] tolerance in counts | RW | 2 |
| 5 | BIST_ERROR | [15:0] signed count error of the last window, saturating | R | 0 |
| 6 | LOCK_WINDOW | [3:0] log2 of the qualification length, clamped to 4..14 on write | RW | 10 |
| 7 | TRACK | [7:0] walks since lock, saturating at 255 | R | 0 |
| | | [15:8] walk hold-off in units of 256 ref_clk cycles | RW | 4 |

cal_done is set when the search (or the manual band) hands over to RELEASE, and cleared in OFF, START and CAL_FAIL. lol_seen is set by every loss of lock in LOCKED, ref_lost when the watchdog's flag reaches ref_clk, and track_limit when a walk is due at the end of the bank.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| START_CYCLES | 200 | ref_clk cycles in START (2 us) |
| ACQUIRE_CYCLES | 4000 | ref_clk cycles allowed in ACQUIRE on top of one qualification length (40 us) |
| CAL_LIMIT | 4 | largest error of the chosen band in counts over 1024 cycles |
| TIE_SLOWER | 1 | ties in the search go to the slower band |

## Timing

ref_clk (100 MHz) and fb_clk (up to 112.5 MHz) are asynchronous, so the two clock groups are declared asynchronous and no path between them is timed. The crossings are the 4-bit Gray count (fb_clk to ref_clk), the 2-bit Gray count of ref_clk (ref_clk to fb_clk) and the watchdog flag (fb_clk to ref_clk), each through two flops. The watchdog flag also gates lock, out_en, bist_pass and track_en directly at the outputs, which is a path from an fb_clk flop to those ports. rst_n, enable, vwin_hi and vwin_lo are asynchronous inputs. The register port is timed against ref_clk, and reg_rdata is combinational from reg_addr.

## Checks

`make rtl-lint` runs Verilator's lint with -Wall and synthesises the RTL in Yosys through both read_verilog and read_slang, failing on any latch. `make reset-test` runs the Icarus reset test, which checks every output for X or Z after reset with fb_clk stopped and with it running. The logic bench (`sh benches/logic/run.sh`, the command bench `logic`) runs the reset test and then the Verilated RTL closed around the loop model.
