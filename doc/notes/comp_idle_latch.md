# Output latch of the comparator unresolved before the first strobe

## 1 Failure

With comp_en low and no strobe yet, the NOR latch of the NMOS-input ltia_comp came up at its balance point in simulation (q and qb at 0.647 V at typ). comp_out sat at 0.177 V and the cell drew 47 uA until the first strobe, and indefinitely when the code is loaded at the pins and no search runs. It was found in the review of the NMOS-input change (a plain ngspice transient of the cell with comp_en and comp_clk held low at typ, 1.2 V, 27 C).

## 2 Cause

Both NOR inputs that could break the tie (set and reset) are low while the StrongARM is precharged, so nothing forces the latch to one side at the operating point.

## 3 Fix

enb is a third input of the NOR that drives q (M42 in series with the PMOS stack, M43 to vss), so q is low and comp_out is low while comp_en is low. The same transient then gives comp_out at 0 V and 1.5 nA of supply current. The offset bench now stops with an error when the cell draws more than 1 uA before its first strobe. On a copy of the netlist without M42 and M43 it stops with 47.3 uA at typ (`signoff sim signoff/ltia.toml comp --corner typ`), and with them it prints idle_na = 64 at fast.
