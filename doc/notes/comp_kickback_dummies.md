# Kickback dummies carried charge from one decision to the next

## 1 Failure

The first NMOS-input cell had dummy devices on gp and gn, each of the pair's area (40 / 2 um), with source and drain on a node driven in phase with clk. In the decision bench at typ with 0.72 V common mode, mismatch sample 1 stopped with "ltia_comp decided a 0.1 mV input wrongly" (`signoff sim signoff/ltia.toml decision --corner typ`, row comparator_decision_mismatch). Without mismatch every decision was right.

## 2 Cause

A plain ngspice copy of the failing run that saves the gates shows the gate difference 10 ns after a reset 0.39 to 0.45 mV away from the source difference. It decays with about 4.4 ns, because the dummies' inverted channels add about 1 pF to each input while clk is low, and the 2.75 kOhm source cannot clear the reset kick before the next strobe. At typ and without mismatch the residue at the strobe was 0.41 mV with dummies of 40 / 2 um, 0.07 mV with 10 / 2 um and 0.004 mV without dummies.

## 3 Fix

The dummies and their driver were removed. The common-mode kick at each reset is larger without them (ltia_comp StrongARM Comparator, section 5), but it is the same on both inputs and has settled by the next strobe.
