Switching core layout
=====================

The switching core (the quad, both loads and both trim arrays) is drawn by ``layout/core.py`` from the kit's SG13_dev PCells, and ``make layout`` writes it to ``build/layout/mixer_core.gds``. The script places and wires the PCells. It draws no device of its own except well and substrate ties, gate contact bars and wires.

.. image:: mixer_core.png
   :alt: Drawn switching core

Floorplan
---------

The core measures 388 by 236 µm. The quad sits at the bottom on the axis, the load fingers above it, the two tap sections above the fingers, and the trim arrays on either side, the P array on the left and the N array on the right as its mirror image. VDD runs along the top across both arrays, VSS along the bottom with a substrate tie under it.

Quad
----

Each quad device is eight npn13G2 instances in a 4 by 8 array, with a ring of 28 dummy instances around it whose terminals are tied to VSS. The rows read 12344321, 34122143, 34122143 and 12344321, so every device has two instances in each row, its instances are symmetric about both axes of the array, and a gradient in any direction moves Q1 to Q4 alike. The PCells are placed at 5.8 by 6.21 µm so that their substrate rings overlap, and the rings are contacted all round and tied to VSS. Every N+ area of the quad is then within 2.1 µm of a substrate tie.

.. image:: mixer_core_quad.png
   :alt: Quad instances by device

Each row carries six Metal3 tracks (IFP, IFN, EP, EN, BP, BN). The four rows use four different track orders, one for each symmetry of the double-balanced circuit (RF with IF exchanged, LO with IF exchanged, and both), so every coupling between two tracks appears on both sides of each symmetry. The collector tracks leave the array to the left, where two Metal4 straps take them up to the load lines. The emitter and base tracks leave to the right, where four Metal4 straps run down to the pins. A grounded Metal4 strap lies between the emitter straps and the base straps, so both emitters see the same LO coupling. No LO or RF wire crosses an IF wire.

The collector and emitter tracks are 0.38 µm wide and carry at most 0.5 mA each (four instances of one pair in a row), which is 1.3 mA/µm. The kit's current density limits are given in its process specification, which was not read here, so these widths are not checked against them.

Loads
-----

Each load is four 5 by 44 µm rppd fingers from its tap node to its IF line, in the order P N N P P N N P, so both loads have their centroid on the axis. A dummy finger at each end is shorted and tied to the nearer tap line. The tap sections (12 by 6 µm, 136 Ω) sit side by side above the fingers and are fed from a 28 µm wide Metal4 strap from the VDD rail.

Trim arrays
-----------

Each array has 65 columns at a 2.4 µm pitch. A column is one unit branch, a 0.5 by 116 µm rppd below an sg13_hv_pmos switch of 10/0.4 µm in two fingers. The 63 units of the six bits take columns 1 to 63 by the rule that column k belongs to bit 5 minus the number of trailing zeros of k (bit 5 has the odd columns, bit 4 every fourth column from 2, and so on, with bit 0 at column 32). Every bit then has its centroid on column 32, the middle of the array, and a gradient along the array moves every weight alike. Columns 0 and 64 are dummy resistors shorted to the tap line.

Each bit's switches share one gate line and one branch line in Metal3 across the array. The N array is the mirror image of the P array, and its gate lines are tied at its outer end to VDD (bit 5) and VSS (bits 0 to 4), which holds it at code 32. The P array's gate lines are the TRIM5 to TRIM0 pins.

Pins
----

Every pin is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - VDD
     - Metal2
     - top rail, left end
   * - VSS
     - Metal2
     - bottom rail, left end
   * - IFP, IFN
     - Metal2
     - IF lines, left of the loads
   * - EP, EN, BP, BN
     - Metal4
     - straps right of the quad, bottom edge
   * - TRIM5 to TRIM0
     - Metal3
     - gate lines, outer end of the P array

Sign-off
--------

``signoff run signoff/mixer_core.toml`` runs the kit's DRC deck, LVS against ``cells/mixer_core.spice``, capacitance extraction and the trim bench on the extracted core at the three corners. The models configuration simulates every bench on the extracted core.

Magic leaves the body of each rppd as a floating net, which signoff holds with 1e15 Ω, and it extracts every trim unit as its own device. With those 142 near-floating nodes and 250 separate OSDI devices a transient ran about fifteen times slower than on the schematic. ``layout/lump_units.py`` therefore writes ``build/extracted/mixer_core_lumped.spice``, in which each resistor body's capacitance is split equally onto its two terminals and each bit's parallel units are one instance with m=, as in the schematic. The 28 quad dummies, whose terminals are all on VSS, are left out as LVS leaves them out. The quad, the loads and every other capacitor are kept as extracted. The models configuration names this netlist in ``extracted``, and signoff checks that it matches the schematic and holds at least half of Magic's capacitance (it holds 98.6%, the rest being the capacitance between a body and its own terminal). Note that the lumped units share one mismatch draw per bit, as they do in the schematic.

The project's own rule script, ``layout/rules.py``, measures LU.b and the wide-metal spacing on the GDS (``make rules``, run in CI). On the core as drawn it gives a worst LU.b distance of 2.1 µm, a smallest space of 0.50 µm beside a wide Metal2 line and 1.0 µm beside a wide Metal4 line, no wide-line space under 1.2 µm on Metal1 and Metal3, and no violation. Metal5 and the top metals are not drawn.

Schematic and extracted figures
-------------------------------

The rows that the specification judges on the extracted core are compared below with the same benches on the schematic, whose wire loads were dropped when the core was drawn. The extracted figures come from the CI run of ``.ci/run`` on a clean clone on 2026-12-24, the schematic ones from ``signoff sim signoff/mixer.toml BENCH --schematic`` on the same day. Both simulate the other blocks from their schematics. The trim figures are equal to five digits, because the extraction adds capacitance only and the trim bench is a DC sweep.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Extracted, worst
     - Corner
   * - Conversion gain, -40 dBm
     - at least 8 dB
     - 10.50 dB
     - 10.44 dB
     - fast_hot
   * - Conversion gain, -20 dBm per tone
     - at least 8 dB
     - 10.46 dB
     - 10.40 dB
     - fast_hot
   * - Peak npn13G2 VCE, -20 dBm per tone
     - at most 1.3 V
     - 1.213 V
     - 1.213 V
     - fast_hot
   * - Trim step
     - at most 0.05%
     - 0.0440%
     - 0.0440%
     - tt
   * - Trim range up and down
     - at least ±1%
     - +1.274%, -1.150%
     - +1.274%, -1.150%
     - slow_cold
   * - Single-ended IIP2
     - at least +18 dBm
     - +33.77 dBm
     - +33.79 dBm
     - fast_hot
   * - IIP3
     - at least -5 dBm
     - +6.79 dBm (slow_cold)
     - +6.47 dBm (tt)
     -

The drawn core also runs its own configuration, in which the trim bench simulates Magic's extraction of the core alone. It gives a largest step of 0.0440% at tt (0.0439% at slow_cold and fast_hot).
