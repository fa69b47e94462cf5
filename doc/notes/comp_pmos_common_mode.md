# PMOS input pair at the slow output common mode

## 1 Failure

The first comparator had a PMOS input pair, sized for outputs near 0.5 V. Its offset bench and its decision-time deck ran at 0.5 V and lower, and every figure passed. The output common mode of the macro is 0.608 V at the slow corner (plain ngspice operating point of the macro's schematic, code 32). There a 0.1 mV input took 10.3 ns, after the trim logic had read comp_out, and from 0.625 V nothing was decided. The trim search at slow therefore read every bit wrong.

With the decision bench (0.1 mV either side of the trip point, each decision reversing the last) on the netlist of the PMOS cell, the slow corner stopped with "ltia_comp decided a 0.1 mV input wrongly" at 0.608 V, and with "the trip point of ltia_comp is outside plus and minus 4 mV" at 0.72 V, where the cell never changed its output (plain ngspice, the bench deck with the slow corner's models).

## 2 Cause

The output common mode is V_GS of the NMOS M4, so it rises at the slow corner while the supply falls to 1.08 V and the PMOS threshold rises. A 10 / 1 um sg13_lv_pmos carries 3.1 uA with 0.48 V of gate drive at slow, against 31 uA for the same NMOS at 0.40 V (plain ngspice DC). No bench ran the comparator at the common mode of the macro.

## 3 Fix

The input pair is NMOS, whose gate drive follows the common mode. The decision bench runs 0.40, 0.56 and 0.72 V at every corner and over mismatch (rows comparator_decision and comparator_decision_mismatch), and the offset bench runs at the typical operating point of 0.55 V.
