.. ===========================================================================
.. design_notes.rst   design failures met and their fixes
.. ===========================================================================

============
Design notes
============

Each note records a design that failed in simulation, its cause and the fix
now in the circuit. Figures name the run that made them. Runs marked as
scratch were made by hand on the schematic while sizing, and their decks were
not kept. All figures are from schematics with estimated wire loads.

1 PTAT core
===========

1.1 Cascoded diode in triode when hot
-------------------------------------

The first core cascoded MP1's diode with a low-voltage cascode on a pair unit
of W/L 10. At ff and 125 C the pair's V_SG fell to 0.17 to 0.22 V, which left
the diode's cascode in triode and the loop drains unmatched. The pair now uses
plain diodes (MP1 and the output device), and only MP2 and the output copy
carry cascodes, biased from a replica (vcp) so that V_SD(MP2) equals V_SD(MP1).
MPC2 has eight units like MP2, so its V_SG is lower than the diode's by
exactly the drop across R. Scratch DC runs at tt, ss and ff put the two drains
within 4 to 12 mV of each other.

1.2 Curvature of the wide pair
------------------------------

A pair unit of W/L 10 left about 4 C of n_sf curvature after a 0 and 85 C trim
in a scratch DC sweep at tt. The unit is now w=2.5u l=2u (W/L 1.25), which puts
MP1 near an inversion coefficient of 1 and MP2 in weak inversion, and R_L
carries an rhigh segment of about 12 % of its value. The core_dc bench gives
the residual after the two-point trim on VTEMP alone.

1.3 Start-up leakage with lv devices
------------------------------------

The first start-up circuit used an lv NMOS to pull the PMOS gates down. An off
lv NMOS leaks about 4 nA at ff and 125 C (scratch DC run), four times the
specification's idle current. The start-up devices are now sg13_hv, and the
startup bench reads the current of the VDDSU pin at the end of the transient.
The planted fault tests/faults/startup_lv_pullup.patch puts one lv device
back, and the startup bench at the fast corner must then fail.

1.4 Start-up deadlock through the cascode bias
----------------------------------------------

A start-up circuit that pulled only node a down did not start the loop from
its zero state. vcp comes from a replica that the loop itself feeds, so with
the loop dead vcp stayed near VDD and held MPC2 off. MS4 now pulls vcp down
together with a.

1.5 Slow release of the start-up
--------------------------------

With the start-up sensing node b through a weak hv device, x fell slowly once
the loop ran, and the start-up current held the loop off its final value. The
core settled in 16 to 36 us in scratch transients. MS1 now senses vcn, which
rises to two gate-source voltages as soon as the loop carries current, and the
startup bench settles within 3.9 us at tt.

1.6 Long NMOS units against settling
------------------------------------

NMOS mirror units of w=4u l=80u halved the line error of MN1 against MN2 in a
scratch run, but their gate area slowed the loop's settling to 16 us. The
mirror stays at w=1u l=20u, and the line error it leaves is recorded under 4.

1.7 Start-up bench at the slow corner
-------------------------------------

The first startup bench measured its start time where the supply pin crossed
1.08 V. At the slow corner the supply is exactly 1.08 V and the pin, behind its
10 Ohm source, never reaches it, so the measure failed. The bench now takes
the time where the source node crosses 1.0799 V.
