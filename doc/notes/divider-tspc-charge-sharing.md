# Divider cell: charge sharing into the first TSPC stage

## What was seen

The first transistor version of div23 divided by one. With MODIN low and P_B high, a single cell at 1 GHz, tt, gave a rising CKOUT on every input edge instead of every second one.

## Cause

The clock device of each flop's first stage was placed at the supply, above the logic stack. While CK was low, the stack's inner nodes charged to VDD through the devices that were on. On the rising clock edge the flop's own output fell, which turned on the stack device gated by it and connected the charged inner nodes to the first-stage output. Charge sharing lifted that node to about 0.53 V while it should have held 0 V, the evaluation stage discharged, and the flop captured the wrong state on every edge.

## Fix

The clock device now sits next to the first-stage output in both flops of div23 and in retime_ff. While CK is high it isolates the output from the stack, so nothing the stack inputs do during that phase can raise it. The single cell then divides by two, and the chain counts right at every modulus in the bench.
