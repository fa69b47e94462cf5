* =============================================================================
* clock.sp : 50 MHz trim clock from a 50 Ohm source
* =============================================================================

* 100 ps edges, first rising edge at 10 ns.

.subckt clock50 out
vclock source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock source out 50
.ends clock50
