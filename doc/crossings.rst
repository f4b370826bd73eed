Crossings of the ranges
=======================

The locked corners pair slow MOS with cold and low supply, and fast MOS with hot and high supply. The supply (2.375 to 2.625 V) and temperature (-40 to 125 °C) ranges also allow the other combinations, and the passives (res, cap and hbt) can sit at the opposite extreme of the MOS. ``make crossings`` runs the shortest benches of each block (trim for the core, gain and idle for the whole mixer) at twelve such crossings, outside CI, through ``sweeps/crossings.toml``. Every figure below is from the schematic.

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

The trim and gain figures come from ``make crossings`` on 2026-12-24 with eight instances per quad device. The idle figures come from the same target run earlier that day on the first circuit, with four instances per quad device. The idle bench has not been run at the crossings with eight instances, and that item stays in ``signoff/pending``. With half the current density the emitters sit 19 to 27 mV higher (a hand estimate from the npn13G2 model card), which moves the largest lv terminal-pair voltage and the minimum M1 drain-source voltage by about that much.

.. list-table:: Worst figure over the twelve crossings
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Conversion gain, -40 dBm (eight instances)
     - at least 8 dB
     - 10.34 dB
     - slow_bcs_hot_low
   * - Largest trim step
     - at most 0.05%
     - 0.0447%
     - fast_cold
   * - Trim range up and down
     - at least ±1%
     - +1.256%, -1.135%
     - slow_hot
   * - Largest sg13_lv terminal-pair voltage, LO at -3 and +3 dBm (four instances)
     - at most 1.32 V
     - 1.042 V
     - slow_bcs_cold_high, +3 dBm
   * - The same with IREF absent (four instances)
     - at most 1.32 V
     - 1.204 V
     - several cold crossings
   * - The same with IREF 300 ns late (four instances)
     - at most 1.32 V
     - 1.205 V
     - slow_bcs_cold_high
   * - Supply current (four instances)
     - at most 8 mA at tt
     - 4.74 mA
     - slow_bcs_hot_high, +3 dBm
   * - Average quad collector-emitter voltage (four instances)
     - near 0.85 V
     - 0.75 to 1.04 V
     - fast_wcs_cold_low, slow_bcs_hot_high
   * - Minimum M1 drain-source voltage, bias on (four instances)
     - above 0.15 V
     - 0.341 V
     - slow_hot, -3 dBm

No block stopped working and no figure passed its limit at a crossing. The average quad VCE reaches 1.04 V where the passives sit at bcs with a high supply, above the 0.73 to 0.96 V of the locked corners. The peak VCE is judged by the twotone bench, which was not run at the crossings.

With IREF absent the mixer still draws 0.23 to 0.31 mA at the crossings, and at -40 °C the quad's emitters do not fall fully to VSS (M1 drain-source up to 0.18 V). No limit is passed, but the path of that current has not been traced.
