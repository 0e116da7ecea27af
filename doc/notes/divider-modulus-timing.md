# Divider cell and modulus timing

The divider is a Vaucher chain of four div23 cells. Cell 0 is clocked by DIVCK, and each later cell by the CKOUT of the one before it. DIVOUT is cell 0's MODOUT, which is high for exactly one input period per division cycle, so P0 is also one period wide. The divider counts N = 16 + MOD[3:0] with MOD4 high and N = 8 + MOD[2:0] with MOD4 low, which covers 8 to 31.

## Cell

Each div23 cell holds two TSPC flops clocked on the rising edge of CK, with the clock device of each first stage placed next to its output node.

| Flop | Output | Next state |
|---|---|---|
| toggle | CKOUT = A | A' = (A_b and (M or MODIN_B)) or HOLD |
| modulus | MODOUT = M | M' = MODIN and M_b and (A_b or P_B) |

A cycle starts when A rises (state S0). On the next edge the cell reads MODIN and P_B. Without MODIN it goes to S1 and back to S0 (divide by 2). With MODIN and P it first spends one extra period in S2 (the swallow), and then one period in S1 with MODOUT high. MODOUT is therefore high for one CK period in every cycle in which MODIN is high, and the swallow always comes before that pulse.

| Port | Use |
|---|---|
| CK | Input clock |
| MODIN, MODIN_B | Modulus from the next cell, both polarities |
| P_B | Programming bit, active low (straight from the divider's input inverter) |
| HOLD | Forces state S0; used only in cell 3 |
| CKOUT | Clock for the next cell |
| MODOUT, MODOUT_B | Modulus to the previous cell |

## Which cycle a MOD change acts on

The accumulator sets MOD on FBCLK, which rises two input periods after the DIVCK edge that raised DIVOUT. A MOD change acts on the division cycle that is running when it arrives, the one that ends at the next DIVOUT edge. The bench therefore checks each cycle's count against the MOD word half an input period before the cycle ends.

Each cell reads its bit on the first edge of the cycle in which its MODIN is high. After the wave that raises DIVOUT, every cell restarts, so the earliest read comes one full CK period of the last active cell later. Cell 2 is the last active cell in the range 8 to 15, and its first read for the next cycle comes five input periods after DIVOUT's clock edge. A behavioural model of the chain counts right for every sequence when MOD arrives between one and five input periods after that edge. The arrival measured in the bench lies inside that window.

The table gives the earliest MOD arrival after power-up in each run, from the schematic with `python3 benches/divider/bench.py --corner CORNER` and the ring's latch at 3/4 of its main inverter. In those runs every modulus from 8 to 31 was counted once at each frequency, with 15 and 16 crossed both ways. The bench now counts 8 to 31 at the top frequency and 8 to 16 at 2.0 GHz, the moduli that input can carry (see "Divider bench: CPU time").

| Corner | Input | Cycles counted | Count errors | MOD arrival after DIVOUT rises (input periods) |
|---|---|---|---|---|
| tt | 2.0 GHz | 25 | 0 | 2.09 |
| tt | 6.572 GHz (top band) | 25 | 0 | 2.28 |
| ss | 2.0 GHz | 25 | 0 | 2.10 |
| ss | 5.178 GHz (top band) | 25 | 0 | 2.26 |
| ff | 2.0 GHz | 25 | 0 | 2.08 |
| ff | 8.004 GHz (top band) | 25 | 0 | 2.31 |

## Highest input frequency

The bench counts at the frequency of the oscillator's top band with VCTRL at vdd, which it measures at each corner with a short run of the ring (see "Divider bench: top frequency and clock edges"). Earlier short runs at fixed frequencies bound the limit well above that.

| Corner | Counts right at | Fails at |
|---|---|---|
| tt | 18 GHz (highest tried) | |
| ss | 12 GHz | 14 GHz |
| ff | 16 GHz (highest tried) | |

## Range extension

Below 16 the chain is shortened to three cells: modin2 = M3 or not MOD4, built as a NAND of MODOUT_B of cell 3 and MOD4. The 15/16 boundary needs one more measure. If cell 3 kept dividing while MOD4 is low, it would count whole division cycles by 2 or 3 and drift to an arbitrary phase, and the first cycle after a change to 16 would end early or late. Cell 3 is therefore held in S0 (HOLD = MOD4_b, MODIN = MOD4). When MOD4 rises, between one and five periods into a cycle, cell 3 starts from S0 as if it had restarted with the rest of the chain, and its first read comes four periods later. When MOD4 falls, cell 3 is already in S0, and modin2 goes high before cell 2's first read.

## Bench notes

The bench drives MOD from XSPICE flops clocked by FBCLK, through a 1 ps input bridge, 20 ps flops and 20 ps output bridges with 1 kΩ, which stand for the logic's standard cells. The ring-node sources of the count runs carry 20 fF beside their 100 Ω, so the taps see a driven node. The largest step and its fallbacks are described in "Divider bench: CPU time".
