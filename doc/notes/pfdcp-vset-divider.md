# Preset divider

## Switch drop

With a 16-fin lvt PMOS switching the top of a single divider, VCTRL settled to about 0.2 V instead of vdd/2. One fin passes only about 20 µA in triode with 0.1 V across it, so the switch dropped 0.33 V at the divider's 0.9 mA. The switches are now slvt with 32 and 48 fins, and each switch's resistance (about 120 Ω) is taken out of the resistor next to it.

## Leakage with HOLD low

With one divider node shared by both halves of the pass gate, the preset leaked 250 nA into VCTRL at ss and 125 °C with HOLD low (6.8 nA at tt). The divider node sat at VDD when off, so the PMOS half had zero gate-source voltage and the full VDD − VCTRL across it. In lock a leak is balanced by a static phase offset of the leak over the pump current times the reference period, which is 70 ps at ss for 250 nA.

Each half of the pass gate now has its own divider. With HOLD low the NMOS half's node is pulled to VDD and the PMOS half's node to VSS, so both halves are held 0.2 V or more past off at any VCTRL in the control window. The leakage fell to below 1 nA at every corner, at the same divider current (1.2 mA while HOLD is high) and about the same settling. VCTRL comes within 15 mV of vdd/2 100 ns after HOLD rises from either rail with the filter attached. The rest of that error is the R1 C1 branch of the filter, which charges through R1 with a time constant of about 200 ns.
