# dolmen_ctrl

dolmen_ctrl is the PLL's control logic. It runs on refb (clk_ref, 225 to 275 MHz) and counts fdiv in fdiv's own clock domain. After reset it waits for the bias, searches the 32 oscillator bands with the loop open, closes the loop and then watches for loss of lock. Every flop is reset by rst_n, asserted asynchronously. The release is synchronised to refb, except in the fdiv counter, which is released while div_rstb holds the divider still.

## Operation

| state | code | cal | pump_en | div_rstb | leaves when |
|---|---|---|---|---|---|
| bias wait | 0 | 1 | 0 | 0 | BIAS_WAIT cycles have passed |
| search | 1 to 5 | 1 | 0 | 1 | the best band is picked |
| close | 6 | 0 | 0 | 0 | CLOSE_WAIT cycles have passed |
| acquire | 7 | 0 | 1 | 1 | lock, ACQUIRE_TIMEOUT cycles (back to search), or refb missing (hold) |
| locked | 8 | 0 | 1 | 1 | loss of lock (back to search), or refb missing (hold) |
| hold | 9 | 0 | 0 | 1 | one window: close again if it counts W within one, else search |

During the search, cal holds both controls at mid-rail and the PFD is held in reset. Each band is given SETTLE cycles and then fdiv is counted over a window of WINDOW refb cycles. A successive approximation over the five band bits (a higher code gives a higher frequency) is followed by a count of each neighbour of the best band not yet counted, so a search takes at most seven windows. The band whose count is nearest WINDOW is kept. If it misses WINDOW by more than COARSE_SPAN counts, err_noband is asserted and the search starts again with the controls still held. Otherwise err_noband is cleared and the loop is closed.

One window resolves 1.6 % at W = 64, while adjacent bands can be 2.5 % apart (ss), so two bands can both count within one of W. When the second-best band's miss is within two counts of the best's, both are counted again over LONG_WINDOW (256 cycles, 0.4 %) and the nearer is kept, which adds two settles and two long windows (2.3 us at 250 MHz) to the search.

To close the loop, cal is dropped and the divider is held in reset. After CLOSE_WAIT cycles, pump_en is raised and div_rstb released on the same refb edge. The divider resets with its output high, so fdiv first rises one reference period after release plus the divider's own delay (137 to 234 ps from ff to ss, about one oscillator period at ss). The close therefore starts with fdiv up to that far behind the next refb edge, an error that the acquisition removes.

fdiv is counted by a Gray-coded counter clocked by fdiv. The count is sampled on the falling refb edge, which is half a cycle from every fdiv edge when the loop is locked, so the count is exact in lock. Lock is asserted at the end of a window that counts exactly WINDOW edges, when phase_ok has been high for the last LOCK_RUN cycles. LOCK_RUN is 256 because lockdet's window (30 ps at tt) is wider than the 20 ps of the lock time. After 64 cycles the flag could rise while the error was still between 20 and 30 ps on the coarse path's slow tail (ss, relock under a 4 MHz/us drift).

Loss of lock is detected in two ways, each of which drops lock, asserts lol and starts a new search:

- a window in lock that does not count exactly WINDOW edges,
- phase_ok low for LOL_RUN consecutive cycles.

lol stays asserted until lock is regained. A stopped divider cannot hang the logic because the refb side waits on no signal from fdiv. Its windows count zero, so lock is lost and the searches that follow end with err_noband.

## Missing reference

A watchdog in the fdiv domain counts refb edges. refb drives a 3-bit Gray count, which fdiv samples on its falling edge, half a cycle from every refb edge in lock. A count that has not moved over one fdiv cycle means that no refb edge fell in it, at any refb rate up to 7 x fdiv, so the watchdog does not alias when fdiv is near half of refb. ref_missing rises after a run of such cycles: one in lock, two in acquire and hold (where fdiv may run a few % fast and leave one cycle empty), and WATCHDOG otherwise.

ref_missing gates pump_en and lock low and raises lol at once, without a refb edge. When refb returns, the logic acts on its second edge:

- In close, acquire, locked or hold, the controls stay held (cal low, pumps off, the band kept) and fdiv is counted over one window, which starts three cycles later, once the count's pipeline has refilled. If the count is within one of WINDOW the loop is closed again as after a search, without one. Otherwise a new search starts.
- In the bias wait and the search, a new search starts.

lol stays asserted until lock is regained, so a gap in lock always shows in lol.

## Parameters

| parameter | default | unit | meaning |
|---|---|---|---|
| WINDOW | 64 | refb cycles | count window W (8 to 128) |
| LONG_WINDOW | 256 | refb cycles | window of the tie-break count of the two best bands |
| BIAS_WAIT | 300 | refb cycles | wait from reset to the first search, 1.09 us at 275 MHz |
| SETTLE | 32 | refb cycles | wait after each band change before counting |
| CLOSE_WAIT | 8 | refb cycles | cal low and divider in reset before pump_en |
| ACQUIRE_TIMEOUT | 1024 | refb cycles | acquire time before a new search, 3.7 us at 275 MHz |
| LOCK_RUN | 256 | refb cycles | phase_ok run needed for lock |
| LOL_RUN | 8 | refb cycles | phase_ok low run that ends lock |
| COARSE_SPAN | 4 | counts | largest miss of the best band without err_noband |
| WATCHDOG | 16 | fdiv cycles | refb silence that raises ref_missing out of acquire, lock and hold |

BIAS_WAIT must cover the pumps' bias start-up and the settling of vq, vm and nb at the slowest corner. 300 cycles give 1.09 us at 275 MHz and 1.33 us at 225 MHz.

COARSE_SPAN is the coarse path's reach from mid-rail, in counts, less one count for the count's own uncertainty. The osc bench (schematic, its thirteen points in the design notes, section bias, vco_src, osc) gives a smallest coarse gain of 2.08 GHz/V (ss 125 C, wire 2), so vc moving 0.15 V either side of mid-rail reaches at least 7.8 % at 4 GHz, or 5 counts with W = 64. The same bench gives band steps of about 3.9 % at 4 GHz and five or more bands covering each frequency, so a working search misses by at most half a step (1.25 counts) plus one count of quantisation. Scale COARSE_SPAN with WINDOW if you change it.

## Registers

Writes take effect at a rising clk_ref edge with sel and we high. rdata follows addr combinationally. A write to CTRL or OVERRIDE starts a new search (after the bias wait), so a new override is applied at once.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | read/write | [0] band override enable | 0x00 |
| 0x1 | OVERRIDE | read/write | [4:0] override band | 0x10 |
| 0x2 | STATUS | read | [0] lock, [1] lol, [2] err_noband, [3] refb missing, [7:4] state | 0x00 |
| 0x3 | BAND | read | [4:0] band in use | 0x10 |
| 0x4 | COUNT | read | last window count [7:0] | 0x00 |
| 0x5 | COUNT_HIGH | read | [1:0] last window count [9:8] | 0x00 |
| 0x6 to 0xF | | read | reads 0 | 0x00 |

With the override enabled, the search counts only the override band and sets err_noband from that count. If the band misses W by at most COARSE_SPAN counts, the loop closes on it. Otherwise the loop stays open with cal high and the PFD held in reset, and the band is counted again until CTRL or OVERRIDE is written.

## Checks

| command | what it runs |
|---|---|
| `make lint` | Verilator lint with -Wall |
| `make logic-reset` | the reset test in Icarus, printing x_outputs (unknown output bits after reset) |
| `make logic-reset-fault` | the reset test on a copy with a planted reset fault, which must report 6 unknown bits |
| `make logic-seq` | the sequence check in Icarus against a divider whose frequency follows the band |
| `make flow` | the stock OpenROAD flow on asap7 at the slow and fast corners (flow/), into build/flow |

The sequence check covers the first lock, a slip with phase_ok lost, a slow slip with phase_ok high, an acquire timeout, a stopped reference, a stopped divider, the band override and a case where no band fits. Its slip moves fdiv by half a cycle at once, which the watchdog in lock takes for a missing edge, so that step ends through the hold and a new close.

The scenarios around the loop model (benches/logic/logic_bench.cpp) run twice: in the logic bench on the example parameters, and in the model bench on the parameters it has just measured at tt, ss and ff (rows model_logic_failures and model_logic_scenarios).
