Crossings of the ranges
=======================

The locked corners pair slow MOS with cold and low supply, and fast MOS with hot and high supply. The supply (2.375 to 2.625 V) and temperature (-40 to 125 °C) ranges also allow the other combinations, and the passives (res, cap and hbt) can sit at the opposite extreme of the MOS. ``make crossings`` runs the shortest benches of each block (trim for the core, gain, idle and two-tone for the whole mixer) at twelve such crossings, outside CI, through ``sweeps/crossings.toml``. Every figure below simulates the switching core from its extracted layout and the other blocks from their schematics.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - res, cap, hbt
   * - slow_cold_high
     - ss
     - 2.625 V
     - -40 °C
     - wcs
   * - fast_hot_low
     - ff
     - 2.375 V
     - 125 °C
     - bcs
   * - slow_bcs_cold_low, slow_bcs_cold_high
     - ss
     - 2.375, 2.625 V
     - -40 °C
     - bcs
   * - slow_bcs_hot_low, slow_bcs_hot_high
     - ss
     - 2.375, 2.625 V
     - 125 °C
     - bcs
   * - fast_wcs_cold_low, fast_wcs_cold_high
     - ff
     - 2.375, 2.625 V
     - -40 °C
     - wcs
   * - fast_wcs_hot_low, fast_wcs_hot_high
     - ff
     - 2.375, 2.625 V
     - 125 °C
     - wcs
   * - fast_cold
     - ff
     - 2.625 V
     - -40 °C
     - bcs
   * - slow_hot
     - ss
     - 2.375 V
     - 125 °C
     - wcs

Results
-------

The figures come from ``make crossings`` with ``JOBS=8`` on 2026-12-25 on the circuit of commit aa4f088 (17 minutes on 8 cores). The idle bench was then run again alone (``make crossings BENCHES=idle``, 6 minutes) on commit dc92e47, whose idle deck starts the operating point near the quad's typical levels, because the deck of aa4f088 left three runs at slow_cold_high without an operating point. The sweep reports two failed runs, the idle bench's at -40 and at 125 °C, because ``signoff sim`` exits non-zero when a row misses, and both misses are in the table below.

.. list-table:: Worst figure over the twelve crossings
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Conversion gain, -40 dBm
     - at least 8 dB
     - 10.56 dB
     - slow_bcs_hot_low
   * - Conversion gain, -20 dBm per tone
     - at least 8 dB
     - 10.52 dB
     - slow_bcs_hot_low
   * - IIP3
     - at least -5 dBm
     - +6.62 dBm
     - fast_cold
   * - Single-ended IIP2, no mismatch
     - at least +18 dBm
     - +29.4 dBm
     - fast_wcs_cold_high
   * - Peak npn13G2 VCE, -20 dBm per tone
     - at most 1.3 V
     - 1.036 V
     - slow_bcs_cold_high
   * - Largest trim step
     - at most 0.05%
     - 0.0447%
     - fast_cold
   * - Trim range up and down
     - at least ±1%
     - +1.256%, -1.135%
     - slow_hot
   * - Largest sg13_lv terminal-pair voltage, -20 dBm per tone
     - at most 1.32 V
     - 1.242 V
     - fast_cold
   * - Largest sg13_lv terminal-pair voltage, supply ramp, LO at -3 and +3 dBm
     - at most 1.32 V
     - 1.3263 V, missed
     - slow_bcs_cold_high, -3 dBm
   * - The same with IREF absent
     - at most 1.32 V
     - 0.477 V
     - slow_hot
   * - The same with IREF 300 ns late
     - at most 1.32 V
     - 1.310 V
     - slow_bcs_cold_high
   * - The same with IREF away for 30 or 400 ns
     - at most 1.32 V
     - 1.3386 V, missed
     - slow_bcs_hot_high
   * - Largest npn13G2 VCE while carrying over 10 µA an instance, supply ramp
     - at most 1.4 V
     - 1.374 V
     - fast_wcs_hot_high, +3 dBm
   * - The same with IREF 300 ns late
     - at most 1.4 V
     - 1.387 V
     - fast_wcs_hot_high
   * - The same with IREF away for 400 ns
     - at most 1.4 V
     - 1.386 V
     - fast_wcs_hot_high
   * - The same with IREF away for 30 ns
     - at most 1.4 V
     - 1.389 V
     - fast_wcs_hot_high
   * - Supply current
     - at most 8 mA at tt
     - 5.70 mA
     - fast_cold
   * - Average quad collector-emitter voltage
     - near 0.85 V
     - 0.54 to 0.80 V
     - fast_wcs_cold_low, slow_bcs_hot_high
   * - Minimum M1 drain-source voltage, bias on
     - above 0.15 V
     - 0.533 V
     - slow_hot

The supply current in the table is the largest of the crossings, where the specification judges it at tt alone. Two figures miss at a crossing and stay listed in ``signoff/pending``. Before the tails' release the emitters sit about 88 mV above TAP, which takes the sg13_lv drains 6 mV over 1.32 V at slow_bcs_cold_high, and the LO buffer's drains lift the bases when the reference goes, which takes them 19 mV over at slow_bcs_hot_high. The quad's VCE while it conducts stays under 1.390 V at every crossing, through a dropout of the reference of 30 ns too.

The average quad VCE now runs 0.54 to 0.80 V, lower than before the replica's sink was matched to its reference and half of it put on the released line. At fast_wcs_cold_low, where it is lowest, the single-ended IIP2 is +29.5 dBm and the gain 12.6 dB.
