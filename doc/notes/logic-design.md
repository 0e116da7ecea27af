# Control logic

The control logic runs mostly on REF (250 MHz). The accumulator, the converter code and the gain calibration run on FBCLK, the retimed divider edge. The top is rtl/kerfrac_logic.sv, and each block is one module in its own file under rtl/.

| Module | Clock | Function |
|---|---|---|
| kerfrac_logic | both | Top: holds the blocks below, the RANGE and ICP registers and the crossings |
| regs | REF | Register block, write check and status |
| sequencer | REF | Start-up, band search or preset check, loop close, lock wait, run, UPDATE, lock timeout |
| band_search | REF | Feedback counts over 256 cycles, binary search over four bits, nearer neighbour, keep decision on UPDATE |
| lock_detect | REF | 64-cycle count windows and the PHASE_OK run |
| fb_counter | FBCLK, REF falling edge | Gray-coded count of FBCLK edges, sampled on REF's falling edge |
| lms | FBCLK, REF falling edge | Sign-sign LMS on EARLY and the residue's MSB, gated on the MSB changing at least every 8 updates over the last 64, CAL_FAIL counter; EARLY is sampled on REF's falling edge |
| dsm, scaler | FBCLK | Accumulator and converter code (unchanged by the control logic) |
| range_table | none | Interpolator range from BAND and N |
| icp_table | none | Pump current from BAND and N |
| handshake | both | Toggle handshake with a two-flop synchroniser on each side |
| bit_sync, rst_sync | any | Two-flop synchroniser, reset synchroniser |

## Registers

Registers are written on REF with CFG_WE, CFG_ADDR and CFG_WDATA and read back combinationally on CFG_RDATA.

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | N | 4:0 | 12 | Integer part, 8 to 16 |
| 1 | F | 12:0 | 0 | Fraction in 8192ths |
| 2 | BAND | 3:0 | 8 | Oscillator band, written by band search or as a preset |
| 3 | ICP | 3:0 | 0 | Pump current code, used only while ICP_AUTO is clear |
| 4 | GAIN | 11:0 | 2048 | A write presets the LMS gain, a read returns the LMS gain in use |
| 5 | CTRL | 4:0 | 0x10 | START (bit 0), PRESET (1), LMS_EN (2), UPDATE (3), ICP_AUTO (4) |
| 6 | STATUS | 4:0 | 0 | LOCK (0), CAL_FAIL (1), BUSY (2), BAND_DONE (3), CFG_ERR (4), read only |

N and F are held as written and read back as written. The pair is checked once, when a CTRL write with START or UPDATE takes it: if N.F lies outside 8.0 to 16.0 (N below 8 or above 16, or N = 16 with F not zero), the whole CTRL word is refused and sets CFG_ERR, and nothing changes. N and F may therefore be written in either order, also into and out of N = 16, and a pair that lies outside the range only between the two writes does no harm. The pair that START or UPDATE takes is kept apart from the written registers, and it is the one that the sequencer and the keep decision use. A word too wide for its field is refused at the write (N of 32 or more, F of 8192 or more), because the whole 16-bit word is checked and a word with high bits set is refused rather than truncated. A GAIN outside 1792 to 2304, and a BAND or ICP above 15, are refused in the same way. CFG_ERR reports the last write: a refused write sets it and the next accepted write clears it, so read STATUS after each write that you need to check, and after each START or UPDATE. Writes to address 6 (STATUS) and 7 have no effect.

START and UPDATE are strobes and read back as 0. PRESET, LMS_EN and ICP_AUTO are levels, and every CTRL write sets all five bits, so keep LMS_EN, ICP_AUTO (and PRESET) set in the word that carries UPDATE. START acts only while the sequencer is idle, after reset. UPDATE acts while the loop is closed, and an UPDATE written during band search is held until the loop closes, with the pair that it checked. A BAND write takes effect at once, so it is meant for presetting the band before START.

## Sequence

| State | Hold | CP_EN | Accumulator | Leaves when |
|---|---|---|---|---|
| Idle | HOLD | 0 | stopped | START |
| Bias | HOLD | 0 | stopped | 64 cycles |
| Search or check | HOLD, or HOLD_HIGH or HOLD_LOW for a count at the window's edge after UPDATE | 0 | running at the N.F in force | band search done, or the count done |
| Acquire | none | 1 | running | lock detected, UPDATE, or 4000 cycles (16 µs) without lock |
| Run | none | 1 | running, LMS on if LMS_EN | lock lost, or UPDATE |

START latches N and F as the N.F in force and passes them to the FBCLK domain, and search or check waits until they have arrived. With PRESET set, the preset BAND gets one count, and the loop closes on it only when that count lies within CHECK_SPAN (14.36%) of the target. Otherwise band search runs. LOCK is asserted in Run and drops on UPDATE, on loss of lock, and on a timeout. A timeout in Acquire reruns band search with VCTRL held again. A loss of lock in Run goes back to Acquire with a fresh 4000-cycle timer, so a lock that does not return leads to band search as well.

On UPDATE the new N.F replaces the one in force, and the target is compared with the band's stored count. The stored count is the count of the chosen band at VCTRL = vdd/2, multiplied by the N.F in force when it was taken, so it is in oscillator cycles and can be compared with any new target (256 × N.F). Within HALF_SPAN (73/1024, 7.13%) of the target the band is kept at once. Within REACH_SPAN (335/1024) the band is counted once at the new N.F with VCTRL held at the control window's edge on the target's side (HOLD_HIGH, 0.7 × VDD, when the target lies above the stored count, HOLD_LOW, 0.3 × VDD, when it lies below), and kept when that count passes 256 by at least one towards the target. The stored count is not changed by that count. Further away band search runs. The spans are parameters of kerfrac_logic, derived from the oscillator bench's band tables (the least half-span about the vdd/2 count, 14.80%, the widest window of any band, 28.07% above and 18.86% below its count, and the ring's worst drift at vdd/2 from −40 to 125 °C, 7.60%), and must be derived again if the bank changes. The sequencer registers the three holds, so exactly one is high while the loop is open and none while it is closed. The note "Frequency change" gives the derivation and the runs. RANGE is loaded from range_table with the band and the N in force one cycle after band search or a count of the band ends and one cycle after an UPDATE that keeps the band at once, and at no other time. ICP is registered on every REF cycle, from icp_table with BAND and the N in force while ICP_AUTO is set and from the ICP register otherwise, so it follows each band that band search tries while the pump is off and settles with the band. The note "Pump current table" gives the table's derivation.

## Band search

Each step settles for 32 cycles with the accumulator running at the N.F in force, then counts FBCLK over 256 reference cycles. Because the divider runs at N.F, the count meets the target when it equals 256, which is 256 × N.F oscillator cycles. The binary search keeps a bit while the count is 256 or less, because the oscillator's frequency rises with BAND (band 0 has every capacitor closed). The last trial is either the slower or the faster of the two bands around the target, so one more count of its neighbour decides the nearer one. At the window's last cycle only the count over the window (`measured`) is registered. The comparison, the nearer-neighbour choice, the multiply by N.F into the stored count and the next band follow one cycle later from that register, so each count takes 289 cycles. A search takes five counts, about 1445 cycles (5.8 µs).

## Lock detection

fb_counter counts FBCLK in Gray code, and REF's falling edge samples it through two flops. In lock the feedback edges sit near REF's rising edge, so a window framed on the falling edge always holds whole feedback cycles. Lock is declared after eight consecutive windows of exactly 64 edges and 512 consecutive cycles with PHASE_OK high. Any window other than 64 drops lock, and so do 16 consecutive cycles with PHASE_OK low, which is how a loop at the end of its range is seen before it slips a cycle (see "Loss of lock while the loop runs out of range"). A shorter run of low PHASE_OK restarts the 512-cycle run but does not drop a lock already declared. PHASE_OK passes through a two-flop synchroniser on REF, because its DN half is sampled after FB.

## Gain calibration

REF's falling edge samples EARLY into a flop of its own. In lock FB sits at REF's rising edge and the arbiter holds its decision from about 50 ps after that edge until the next decision, so the falling edge is about 1.9 ns from any change of EARLY at every code, RANGE and N. FBCLK could not take this sample, because it comes one oscillator period after the divider edge while FB moves with the code: at ff and N = 8 it comes 30 ps after FB at code 0 and 468 ps before it at code 127 (Design review, T-2). FBCLK k comes before REF's falling edge k and FBCLK k + 1 after it, so FBCLK k + 1 takes the held sample, and the LMS pairs it with the residue MSB of edge k, which it took at FBCLK k, and updates GAIN one FBCLK later. GAIN rises by one when EARLY equals the MSB (the feedback edge is early above one half of the residue, so the converter is short) and falls by one otherwise, within 1792 to 2304. Updates run only in Run with LMS_EN set and only while the MSB has taken both values in the last 64 cycles, which holds GAIN in integer mode. A counter rises on each update clipped at a limit and falls on each other update, floored at zero. CAL_FAIL is set when it reaches 1024 and stays set until reset.

## Crossings and timing exceptions

| Signal | From | To | Method |
|---|---|---|---|
| N, F in force, GAIN preset | REF | FBCLK | Toggle handshake, the word held in REF flops while it passes |
| GAIN in use | FBCLK | REF | Toggle handshake, sent continuously |
| Feedback count | FBCLK | REF falling edge | Gray code, two flops |
| Accumulator and LMS enables | REF | FBCLK | Two flops, from registered sources |
| CAL_FAIL, PHASE_OK | FBCLK, analog | REF | Two flops |
| EARLY | analog | REF falling edge | One flop, timed from REF |
| EARLY sample | REF falling edge | FBCLK | One flop, timed by the loop (700 ps) |

EARLY is valid 1 ns after REF and holds until the next reference edge, so REF's falling edge samples it with one flop, timed as an input on REF. In lock the FBCLK edge that takes that sample comes at least 700 ps after REF's falling edge and the one before it at least 1.5 ns ahead of it (note "Sampling EARLY"), so the path from the sample into the LMS is timed with those bounds rather than cut. The value is used only while the loop is in lock. The fb_counter sampling flops run on REF's falling edge, so the paths from them into the rising-edge logic have half a REF period. These paths are real and carry no exception, so the logic keeps them short. band_search takes only the 12-bit subtraction into `measured` in that half period, and lock_detect its own window subtraction and the compare with 64. Everything that follows `measured` has a whole period (see "Count path timing"). The flow cuts every path between REF and FBCLK except the one from REF's falling edge into FBCLK, which only the EARLY sample takes.

Every flop has an asynchronous reset. RST_N asserts at once and is released through rst_sync on REF and, separately, on FBCLK, so the FBCLK domain stays in reset until FBCLK runs.

## Benches

Run the reset test as `python3 benches/reset/run.py --dir DIR` and the self-checking bench as `python3 benches/logic/run.py --dir DIR`. Both use Icarus (`iverilog -g2012`) and print their own CPU time.

The reset test drives RST_N from an unknown level to low, with both clocks stopped, with REF alone, with both, after release, after a second assertion while both run, and after release with FBCLK stopped. At each point it reads every register address and records which of the 42 output bits are not 0 or 1. unknown_outputs is the number of bits unknown at any point.

The logic bench closes the loop around model/pll_model.sv. Each case is built and run on its own and ends with one line that the script requires. LOCK is checked on every cycle against the frequency averaged over the last 256 reference cycles, which must be within 100 ppm of the N.F in force, and the model's own assertions must stay at zero.

| Case | Model setting | What must happen |
|---|---|---|
| integer | 1 ps arbiter offset | N = 12, F = 0: lock, GAIN never changes over 3000 cycles in Run, no CAL_FAIL |
| trim | converter 5% slow | N = 12 + 2592/8192: GAIN settles within 25 of 2156, no CAL_FAIL |
| calibration_failure | converter 20% slow | GAIN clips at 2304 and CAL_FAIL rises and stays |
| band_search | design values | N = 8 + 8191/8192 picks the nearer band and locks, UPDATE to N = 16 drops LOCK, reruns band search at once and locks, F = 8191 written at N = 16 is held and the UPDATE after it refused, and a further UPDATE to N.F = 8.0 searches and locks; RANGE matches the table each time |
| kept_band | keep forced at the UPDATE | An UPDATE to 0.1% above the kept band's top keeps the band, LOCK stays low for 3900 cycles, band search reruns at the timeout and the loop locks |
| config_error | design values | N = 7, 17 and 16 (with F = 2592) are held without CFG_ERR, and UPDATE or START with each is refused: CFG_ERR set, LOCK held, no band search, the N.F in force and LMS_EN unchanged; three words too wide for their field are refused at the write; no register changes, and UPDATE relocks at the same N.F without band search |
| preset | design values | A right preset band locks after one count without band search, a wrong one leads to band search and the same band |
| lock_rules | none (lock_detect alone) | Lock after 512 cycles, loss on a 65-edge window, lock kept through 15 cycles of low PHASE_OK and lost on 16, no lock with one short window in eight or with PHASE_OK low every 300 cycles |
| retune | design values | A 10% change within one band, either side of its stored count, keeps the band and GAIN, LOCK stays low until the frequency is within 100 ppm; prints retune_settle_us |
| band_change | design values | A change by the least half-span counts the band once, fails the count, reruns band search and locks in the next band |
| drift | band_scale falling to 0.7 | After a kept change, the ring slows until lock is lost in Run, band search reruns at the timeout and the loop locks in a faster band |
| n_first | design values | From 12 + 2592/8192, N = 16 written first is held, and an UPDATE before F = 0 is refused with nothing changed; after F = 0, UPDATE searches and locks at 4.0 GHz. Out of N = 16, N = 13 then F = 6144 and UPDATE search and lock at 13.75 |
| f_first | design values | From 12 + 2592/8192, F = 0 then N = 16 and UPDATE search and lock at 4.0 GHz. Out of N = 16, F = 6144 written first is held, and UPDATE and START before N = 13 are refused; after it, UPDATE searches and locks at 13.75 |
| near_h | design values | 12.5 to 13.75 keeps, counts or searches as the three spans decide, a kept band reaches the target inside its window, and the loop locks |
| moved_band | band_scale falling to 0.92 | A band slowed by 8% after its count fails the count that an UPDATE 12% above its stored count makes, and band search finds a faster band |
| near_integer | design values, 1 ps arbiter offset | After a change from 12 + 2592/8192 to 12 + 64/8192 GAIN does not move for 6000 cycles, no CAL_FAIL, lock kept |
| pairing | converter 5% fast, latency 100 ps at RANGE 3 | N = 8 + 4100/8192, where the residue's MSB alternates, so an update paired with the wrong edge's residue reverses: GAIN settles within 25 of 1950, no CAL_FAIL. FBCLK must come after EARLY's change on more than 1000 edges, and EARLY must never change within 200 ps of REF's falling edge while LOCK is high |

On this machine the bench took 39 to 42 s of CPU and reported failures = 0, calibration_failure_raised = 1 and retune_settle_us = 0.908 (commit 26fc818, run folder /work/runs/retune/logic_h). The pairing case was added on a separate branch, where the bench took 35 s and reported the same figures with retune_settle_us = 0.876 as in the run just before it (/work/runs/early/logic_before and logic_after). In the pairing case FBCLK − FB runs from −104 to +371 ps and EARLY's least separation from REF's falling edge is 1942 ps. The same case fails with EARLY sampled on FBCLK as before (GAIN walks to 2304), with the sample paired with the next edge's residue, and with it paired with the edge before (GAIN at 2304 and CAL_FAIL raised in both), each tried on a copy of the RTL. The two branches together ran once more before CI (see the README). The retune, band_change, drift and near_h cases are described in the note "Frequency change". Changes planted one at a time in a copy of the RTL were each caught by at least one case: the LMS without its activity gate, the LMS sign reversed, EARLY paired with the next edge's residue, a CAL_FAIL counter that clears on an unclipped update, band search with the accumulator stopped, the search direction reversed, the nearer-neighbour step skipped, UPDATE always keeping the band, LOCK kept through UPDATE, no lock timeout, a preset band closed without its check, RANGE not loaded on a kept UPDATE, loss of lock only at two edges off, no loss of lock on a bad window, no PHASE_OK run, N = 16 accepted with a fraction, H at 166, a GAIN preset sent on every UPDATE, no loss of lock on a run of low PHASE_OK, a run of 8 cycles dropping lock, and no band search after a lock lost in Run.
