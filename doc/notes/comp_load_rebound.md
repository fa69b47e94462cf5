# Comparator Load and the Rebound at Fast

## 1 Failure

With the comparator's transmission gates at 24 / 0.5 um (NMOS) and 48 / 0.3 um (PMOS), the rebound after a strong packet came within 0.27 mV of the threshold at the fast corner, against 4.2 mV with the earlier comparator, and the 1 mA packet at the crossing ff_wcs gave 100% with 7 extra crossings (+0.64 mV). Runs: `make plots` (its eye run at fast) and `signoff sim benches/crossed/crossed.toml eye --corner ff_wcs,ff_hot_low --samples 0`, both on the extracted core.

## 2 Cause

While comp_en is low the gates are off, but their junctions on the TIA side stay on outp and outn. The wider gates raised that load from 13 fF to 42 fF on each output, which lightens the damping of the recovery from a clamped run at fast.

## 3 Fix

The gates are 12 / 0.5 um and 24 / 0.3 um (two fingers each). The rebound at fast is then 2.81 mV under the threshold and at ff_wcs 1.89 mV under it, with no extra crossing (same benches). The comparator's offset sigma at slow and 0.72 V rose from 0.46 to 0.49 mV (`signoff sim signoff/ltia.toml comp --corner slow --samples 24 --at cm=0.56,0.72`, 24 samples), well inside the 0.75 mV aimed at.
