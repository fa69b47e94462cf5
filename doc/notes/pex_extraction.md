# Extracted core in the macro's benches

## 1 Failures

The failures below were met while the macro's benches (signoff/ltia.toml) were moved onto the extracted core, in the order found. Each names the run that showed it.

1. **Device probes.** With the core's layout key, the loop bench stopped with "no such device or model name n.xdut.xcore.xm4p.nsg13_lv_nmos", because the extracted netlist renumbers the devices (`signoff sim signoff/ltia.toml loop --corner typ`). R, K and RK moved to benches/classab.py, which finds the mirror devices by model, gate and channel nets. The headroom bench keeps its probes and runs on the schematic.
2. **Run time of the per-finger netlist.** On the sign-off's own extraction (414 MOS fingers as separate devices) the eye bench took 197 s at typ against 56 s on the schematic, and one trim sample was still running after more than 7 CPU minutes against about 1 minute (`signoff sim` of eye and trim at typ). The macro's CI would have taken over an hour. The core is now extracted by the project with the fingers merged (`make extract`).
3. **No resistors from the hierarchical GDS.** Magic, reading build/gds/ltia_core.gds back with its rppd and rhigh subcells, extracted no resistor at all. The GDS is flattened first (layout/flatten.py).
4. **Every net named D.** The first flat GDS kept the device cells' own terminal labels, and Magic joined every MOS terminal into one net "D". The labels of every cell but the top are removed before flattening.
5. **Singular operating point.** Each of the 35 resistor bodies came out as a node reached only by capacitors, and the transimpedance bench failed at typ with "Transient op failed, timestep too small" at xdut.xblocks.xcore.a_186_32194#. layout/pex_finish.py drops the capacitors of such nodes (50.4 fF), because the kit's resistor models hold their body capacitance already.
6. **Slower eye on the merged netlist.** Magic's own merge gave 21.16% of a unit interval on the 1 mA eye at typ against 19.64% on the sign-off's extraction. A merge of the project's own, with each junction area the mean over the fingers, still gave 21.16%. The cause was the kit's pre_layout allowance for gate-edge wiring, which the sign-off turns off on extracted devices and the merged netlist did not. With pre_layout=0 the eye gave 19.61% and RK was the same as on the sign-off's extraction (0.68769 and 0.73916), in 50 s.
7. **Extraction files in the project root.** Magic writes its .ext files into the working folder, and one was committed. It was removed, and the extraction script now works in build/pex.

## 2 Result

The clean-clone CI run of the macro took 1423 s with the merged extraction. Its figures are in the README.
