# Output duty cycle over threshold mismatch

The output duty cycle over threshold mismatch is set by the ring, not by d2s. In benches/buffer/bench.py (20 seeds, 10 mV sigma on every transistor of the ring, its taps and d2s, each seed started from the running state), the duty cycle ranged from 47.44% to 52.27% at tt, from 47.36% to 51.87% at ss and from 47.68% to 51.82% at ff, at 2.0 and 4.0 GHz, inside the limit of 46 to 54%. The lowest is seed 3 at 2.0 GHz at every corner (band 7 at 0.344 V at tt, band 10 at 0.340 V at ss, band 1 at 0.350 V at ff). The first buffer bench gave 47.4% to 51.9% at tt, 47.1% to 51.9% at ss and 47.5% to 51.7% at ff.

Seed 3 was rerun with the offsets kept on one group of devices at a time:

| Offsets kept on | Duty cycle | Duty cycle of ring1p − ring1n |
|---|---|---|
| every transistor | 47.4% | 48.1% |
| d2s only | 49.8% | |
| OUTP and OUTN taps only | 50.1% | |
| band switches only | 49.9% | 50.0% |
| inverters, latches and tails of the stages | 47.8% | 48.2% |

The differential crossing of the ring itself moves, and d2s follows it within 0.7%. A latch of full main-inverter strength did not help (47.4%, with the ring slowed to 1.69 GHz). The likely cause is the shared tail of each stage. The ring nodes are high for about 60% of a period, so both inputs of a stage are high for about a tenth of each period, and during that overlap a threshold offset between the two main NMOS devices steers the tail current to one side. Separate tails for the two sides, or a starved pull-up that brings the node duty cycle to 50%, should remove most of it. Neither has been tried, and both cost devices or a new band calibration.
