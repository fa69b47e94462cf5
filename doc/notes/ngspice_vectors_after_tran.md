# Vectors made after a transient are lost at the next one

## 1 Failure

The decision bench found its trip point and then ran the timed transient. The last line that used the trip point stopped with 'Error: RHS "trip * 1000" invalid' (`signoff sim signoff/ltia.toml decision --corner typ`).

## 2 Cause

`let` puts a vector into the current plot. Vectors made before the first analysis sit in the constant plot and stay visible, while one made after a transient belongs to that transient's plot and is out of sight once the next `tran` makes a new plot current.

## 3 Fix

The bench copies the trip point into a variable with `set` before the timed transient and reads it back with `$trip_volts`.
