Trimmable 868 MHz downconversion mixer datasheet
================================================

The mixer is a double-balanced downconversion mixer for the direct-conversion 868 MHz receiver of an automotive keyless-entry chip, on IHP SG13G2 at 2.5 V. An sg13_lv transconductor with resistive degeneration drives an npn13G2 switching quad with rppd loads, and a two-stage limiting sg13_hv buffer drives the quad from the LO. A 6-bit rppd trim array on the IFP load adds a controllable mismatch, which you set once at test to cancel the mixer's own imbalance and so raise its differential IIP2. The replica that biases the quad bases sets them at VBE plus 0.46 times the collector level, which holds the quad's average collector-emitter voltage between 0.55 and 0.80 V over the ranges of supply, process and temperature (Crossings of the ranges). It holds the tails off until the bases have charged, so that on power-up the quad does not conduct while its collectors sit high, and a clamp in it holds the bases at VSS while IREF is absent.

.. code-block:: text

     RFP, RFN ──► mixer_gm ──── EP, EN ────► mixer_core ──── IFP, IFN ──► 1 pF each
                    ▲ VGCM, VBT               ▲ BP, BN   ▲ TRIM5..TRIM0
     LOP, LON ──► mixer_lo_buffer ────────────┘
                    ▲ VLOCM, VBTL, VBQ
     IREF ──────► mixer_bias ──── VBN, VBP, VGCM, VLOCM
       └──────────► mixer_replica ──── VBQ, VBT, VBTL

.. image:: mixer_core.png
   :alt: Drawn switching core: quad at the bottom, load fingers and taps above it, trim arrays on either side

The figure above is the drawn switching core (388 by 236 µm), which holds the quad, both loads and both trim arrays.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 2.5 V ±5%
   * - VSS
     - ground
     - ground and substrate
   * - RFP, RFN
     - input
     - RF from a 50 Ω differential source through DC blocks, 50 Ω differential termination on chip
   * - LOP, LON
     - input
     - 868 MHz LO from a 100 Ω differential source through DC blocks, 100 Ω differential termination on chip
   * - IFP, IFN
     - output
     - IF into the next baseband stage, designed for 1 pF on each pin
   * - IREF
     - input
     - 50 µA reference current, flowing into the pin
   * - TRIM5 to TRIM0
     - input
     - static trim code, TRIM5 the most significant bit, each at VSS or VDD

Operating conditions
--------------------

Every figure in this datasheet holds under these conditions. RF and LO levels are the available power of the source named in the pin table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 2.375
     - 2.5
     - 2.625
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - °C
   * - Reference current into IREF
     -
     - 50
     -
     - µA
   * - LO frequency
     -
     - 868
     -
     - MHz
   * - LO power
     - -3
     - 0
     - +3
     - dBm
   * - RF power per tone
     -
     -
     - -20
     - dBm
   * - Load on IFP and on IFN
     -
     - 1
     -
     - pF

The RF tones were simulated at 870 and 873 MHz, so the IF products lie at 2 and 5 MHz. The process corners are tt (27 °C, 2.5 V), slow_cold (ss MOS, wcs passives and HBT, -40 °C, 2.375 V) and fast_hot (ff MOS, bcs passives and HBT, 125 °C, 2.625 V).

Absolute maximum ratings
------------------------

Treat the operating conditions as the absolute maximum ratings of the pins, because no stress beyond them was simulated. Within them the supply may ramp from 0 V in 100 ns with IREF present, absent or arriving 300 ns late, and IREF may be taken away for 400 ns and restored with the supply up. The table gives the internal stresses over these cases from the CI run, at -40 and 125 °C at every corner (the last row at the three corners alone).

.. list-table::
   :header-rows: 1

   * - Stress
     - Limit
     - Worst
     - Where
   * - Largest sg13_lv terminal-pair voltage, supply ramp, LO at -3 and +3 dBm
     - 1.32 V
     - 1.280 V
     - fast_hot, LO -3 dBm, -40 °C
   * - The same with IREF absent
     - 1.32 V
     - 0.477 V
     - slow_cold, 125 °C
   * - The same with IREF 300 ns late
     - 1.32 V
     - 1.246 V
     - fast_hot, -40 °C
   * - The same with IREF away for 30 or 400 ns
     - 1.32 V
     - 1.318 V
     - fast_hot, 125 °C, 30 and 400 ns alike
   * - Largest npn13G2 collector-emitter voltage while the device carries over 10 µA an instance, supply ramp
     - 1.4 V (BVCEO, minimum)
     - 1.365 V
     - fast_hot, LO +3 dBm, 125 °C
   * - The same with IREF 300 ns late
     - 1.4 V
     - 1.382 V
     - fast_hot, 125 °C
   * - The same with IREF away for 400 ns
     - 1.4 V
     - 1.378 V
     - fast_hot, 125 °C
   * - Peak npn13G2 collector-emitter voltage, two tones at -20 dBm each
     - 1.3 V
     - 1.014 V
     - fast_hot

BVCEO of 1.4 V and BVCBO of 3.8 V are the minima of the SG13G2 Process Specification, Section 3.1 (npn13g2). With IREF absent the clamp holds the quad's bases at VSS and no current flows, so each quad device carries the supply from collector to emitter as a collector-base stress, well under BVCBO. The replica holds the tails off until VBQ has charged, so the quad conducts only once its emitters sit high, and turns them off within nanoseconds when IREF goes. A dropout of IREF of 30 ns at fast_hot still drives the quad to 2.03 V (1.43 V at tt and 125 °C) while it conducts, which is over BVCEO, so IREF must not drop out while the supply is up. Only a pause of 400 ns was shown safe. The shortest benches at the crossings of the ranges (Crossings of the ranges, ``make crossings`` on the circuit of commit a8be3d9, which the CI run's circuit equals) put the quad at up to 1.399 V while it conducts on a supply ramp, with IREF late or after a pause of 400 ns, inside BVCEO (a dropout of 30 ns reads 1.921 V there), but take the sg13_lv drains of the transconductor to 1.323 V on a supply ramp at ss MOS, bcs passives, -40 °C and 2.625 V, and to 1.339 V when IREF goes at the same crossing at 125 °C, just over their 1.32 V.

Electrical characteristics
--------------------------

The conditions are those of the corners above, with the LO at 0 dBm, the trim at code 32 and 1 pF on each IF pin. Conversion gain is the differential IF amplitude over the differential RF amplitude at the pins. Every transistor figure simulates the switching core from its extracted layout (capacitance only) and the other blocks from their schematics. The CI run is the run of ``.ci/run`` on a clean clone of commit 9b36c90 on 2026-12-25. The table takes the worst corner of each row from it, so the other column of such a row is left empty. Typical figures are at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Conversion gain, one tone at -40 dBm
     - 10.70
     - 11.81
     -
     - dB
     - extracted core, CI run at fast_hot (min), temperature sweep at 27 °C (typ)
   * - Conversion gain, two tones at -20 dBm each
     - 10.65
     - 11.77
     -
     - dB
     - extracted core, CI run at fast_hot (min), LO sweep at 0 dBm (typ)
   * - IIP3
     - +6.97
     - +7.29
     -
     - dBm
     - extracted core, CI run at fast_hot (min), LO sweep at 0 dBm (typ)
   * - Single-ended IIP2, no mismatch
     - +30.6
     - +30.9
     -
     - dBm
     - extracted core, CI run at slow_cold (min), LO sweep at 0 dBm (typ)
   * - Differential IIP2 after trim, 5th percentile of 200 samples
     - +88.8
     - +111.7
     -
     - dBm
     - model, CI run at fast_hot (min) and tt (typ), see the model section
   * - Peak npn13G2 collector-emitter voltage, two tones at -20 dBm each
     -
     - 0.929
     - 1.014
     - V
     - extracted core, CI run at fast_hot (max), LO sweep at 0 dBm (typ)
   * - Largest trim step
     - 0.0439
     - 0.0440
     - 0.0440
     - %
     - extracted core, trim table (the largest at tt)
   * - Trim range above balance (code 63)
     - 1.274
     - 1.276
     - 1.276
     - %
     - extracted core, trim table (the least at slow_cold)
   * - Trim range below balance (code 0)
     - 1.150
     - 1.152
     - 1.152
     - %
     - extracted core, trim table (the least at slow_cold)
   * - Supply current
     -
     - 5.62
     -
     - mA
     - extracted core, CI run, judged at tt only
   * - Output offset sigma before trim, 30 samples
     -
     - 1.55
     -
     - mV
     - extracted core, CI run at tt
   * - Double-sideband noise figure, an estimate from .noise
     -
     -
     - 17.4
     - dB
     - extracted core, CI run at fast_hot
   * - Conversion gain of the model against the transistors
     -
     - 0.070
     - 0.075
     - dB
     - model against the extracted core, CI run at tt (typ) and fast_hot (max), see the model section

The noise figure misses the specification's stretch row of 12 dB. The degeneration resistor and the two tail sinks, whose noise reaches the output differentially, give two thirds of the output noise at tt (Design failures, section Noise figure over the stretch row, schematic).

Typical curves
--------------

The LO sweep shows that the LO power moves the gain by under 0.02 dB and the IIP3 by under 0.7 dB over -3 to +3 dBm, because the LO buffer limits. Over the same range the single-ended IIP2 falls from +31.8 to +29.6 dBm and the peak VCE stays between 0.926 and 0.936 V.

.. image:: datasheet_lo_power.png
   :alt: Conversion gain and IIP3 against LO power at tt

The gain falls with temperature, from 12.29 dB at -40 °C to 11.03 dB at 125 °C at typical process and 2.5 V (temperature sweep).

.. image:: datasheet_gain_temperature.png
   :alt: Conversion gain against temperature at tt

.. list-table:: Conversion gain against temperature, tt process, 2.5 V, extracted core
   :header-rows: 1

   * - Temperature
     - -40 °C
     - 0 °C
     - 27 °C
     - 85 °C
     - 125 °C
   * - Conversion gain, -40 dBm
     - 12.29 dB
     - 12.01 dB
     - 11.81 dB
     - 11.35 dB
     - 11.03 dB

Setting the trim code
---------------------

Code 32 (TRIM5 high, the other pins low) balances the loads, because the array on the IFN load is wired to code 32. A higher code raises the IFP load and a lower one lowers it. The figure and the table give the change of the IFP load against the IFN load, in percent of the balanced load, from the trim table.

.. image:: datasheet_trim.png
   :alt: Change of the IFP load against trim code at three corners

.. list-table:: Change of the IFP load against the IFN load, extracted core
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - -1.1522%
     - -1.1500%
     - -1.1504%
   * - 1
     - -1.1184%
     - -1.1163%
     - -1.1167%
   * - 16
     - -0.5951%
     - -0.5939%
     - -0.5941%
   * - 31
     - -0.0384%
     - -0.0383%
     - -0.0383%
   * - 32
     - 0
     - 0
     - 0
   * - 33
     - +0.0385%
     - +0.0385%
     - +0.0385%
   * - 48
     - +0.6370%
     - +0.6357%
     - +0.6360%
   * - 62
     - +1.2323%
     - +1.2297%
     - +1.2303%
   * - 63
     - +1.2763%
     - +1.2736%
     - +1.2742%

The step per code averages 0.0385% of the balanced load at tt and lies between 0.0338% and 0.0440%, the largest between codes 62 and 63. The corners differ by at most 0.003%, so the code chosen at tt keeps its load change over process, supply and temperature.

Choose the code at test, at 27 °C and 2.5 V, and hold it over supply and temperature. The code that cancels the mixer's own imbalance is the one with the smallest differential IM2 at the IF. Apply two tones (870 and 873 MHz, -20 dBm each, LO at 0 dBm and 868 MHz) and read the differential IM2 at 3 MHz. At tt each code step moves the differential IM2 by 0.0352 µV, and the whole trim moves it by 1.11 µV either side of code 32 (Differential IM2 records, section Trim vector and seeded samples, schematic, fine two-tone deck, whose floor on the symmetric circuit is 0.030 µV at tt; a record of 2026-12-24 on the circuit before the two-stage LO buffer). On the present circuit the paired deck of the CI run reads a half span of 1.978 µV at tt on the extracted core, that is about 0.063 µV a code step on average. At these levels a differential IIP2 of +55 dBm is an IM2 of about 21 µV.

The IM2 phasor moves along a nearly straight line as the code changes, so its magnitude has one minimum over the codes. Start at code 32, step toward the lower reading, and keep the code at which the reading rises again on both sides. The square of the magnitude is quadratic in the code, so readings at codes 0, 32 and 63 also locate the minimum without a phase measurement, and a check of its neighbours then confirms it. In the 12 seeded transistor samples at tt, the best codes, projected from each sample's IM2 at code 32, lay between 8 and 63, so expect the search to leave the neighbourhood of code 32.

Where the IM2 cannot be resolved, the DC offset between IFP and IFN can stand in for it. Each code step lowers that offset (IFP less IFN) by about 0.27 mV (the 0.70 V drop across a load times the average step, a calculation that was not simulated). The offset and the IM2 follow the same balance factor in the balancing-factor analysis of "Characterization of IIP2 and DC-Offsets in Transconductance Mixers" (Kivekäs, Pärssinen, Halonen), Section II, but the natural IM2 of the transistor samples lies about 20° off the trim's line, and no simulation has compared the code that nulls the offset with the code that nulls the IM2.

Note that the trim cancels only the part of the natural IM2 that lies on its own line. On the 12 seeded samples the median improvement at the best codes is 9.8 dB, projected and not simulated (Differential IM2 records, section Trim vector and seeded samples).

Runs
----

Every figure above names one of these runs. The datasheet runs are made by ``make datasheet``, which also draws the curves. Those of 2026-12-25 used the circuit of commit 9b36c90, the circuit of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Run
     - Command
     - View and date
   * - CI run
     - ``.ci/run`` on a clean clone, which runs ``signoff run`` on every configuration, as recorded in Trimmable 868 MHz downconversion mixer (section Results) and in Switching core layout (section Schematic and extracted figures)
     - extracted core, tt, slow_cold and fast_hot, 2026-12-25
   * - LO sweep
     - ``signoff sim signoff/mixer.toml twotone --corner tt --at lo_dbm=-3,-1.5,0,1.5,3 -j 3 --out build/datasheet/twotone_lo``
     - extracted core, tt, 2026-12-25
   * - Temperature sweep
     - ``signoff sim signoff/mixer.toml gain --corner tt --at temp=-40,0,27,85,125 -j 3 --out build/datasheet/gain_temp``
     - extracted core, tt, 2026-12-25
   * - Trim table
     - ``signoff sim sweeps/datasheet.toml trim_table --corner tt,slow_cold,fast_hot -j 3 --out build/datasheet/trim_table``, a DC operating point of the core alone at each of the 64 codes
     - extracted core, three corners, 2026-12-25
   * - Model samples
     - ``signoff sim signoff/mixer.toml model --corner tt -j 1 --out build/datasheet/model``, the model bench at tt, whose 200 samples the IIP2 curve shows; its printed figures equal the CI run's at tt
     - model, parameters from the extracted core, tt, 2026-12-25
   * - Seeded samples
     - ``make trim-im2 SAMPLES=12``, as recorded in Differential IM2 records (section Trim vector and seeded samples)
     - schematic, tt, 2026-12-24

Model
-----

The Verilog-A model (``model/mixer_model.va``) gives the differential IIP2 after trim over mismatch, which the transistor benches cannot resolve in CI. The model bench measures every model parameter on the transistor blocks at the corner, chooses each of 200 seeded samples' codes at tt and holds them at the corner (Behavioural model). The figures below come from the CI run, with the core extracted. The model's IIP2 comes from each instance's differential IM2 at 3 MHz on a fixed 10 ps grid, where an instance with no mismatch at code 32 reads 0.001 µV. The transistors' half span comes from the paired two-tone deck at reltol 1e-4, whose error was 0.03 to 0.09 µV on the circuit before the two-stage LO buffer (Differential IM2 records, section Extracted core) and was not read again on the present circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Differential IIP2 after trim, 5th percentile of 200 samples
     - +111.7
     - +91.3
     - +88.8
     - dBm
   * - Differential IIP2 with every code at 32, 5th percentile
     - +80.8
     - +83.0
     - +78.1
     - dBm
   * - Conversion gain of the model, two tones at -20 dBm
     - 11.70
     - 12.51
     - 10.58
     - dB
   * - Conversion gain of the transistors, the same tones
     - 11.77
     - 12.59
     - 10.66
     - dB
   * - Half span of the trim in differential IM2, model
     - 2.092
     - 2.336
     - 1.762
     - µV
   * - Half span of the trim in differential IM2, transistors
     - 1.978
     - 2.477
     - 1.476
     - µV

The specification's IIP2 limit of +55 dBm holds with every code at 32, so you need not trim for it under the kit's mismatch set. The trim adds 30.9 dB to the 5th percentile at tt, where the code is chosen, but only 8.3 dB at slow_cold and 10.8 dB at fast_hot, because the switches' VBE offsets scale with absolute temperature while the trim's resistor ratio does not. Note also that every natural IM2 mechanism in the model lies on the trim's line, while the seeded transistor samples show their natural IM2 about 20° off it, so the trimmed figures of the model are optimistic. The model's half span of the trim lies 0.5 dB above the transistors' at tt, 0.5 dB below at slow_cold and 1.5 dB above at fast_hot.

.. image:: datasheet_iip2.png
   :alt: Differential IIP2 of the model's 200 samples at code 32 and after trim, with the transistor samples marked

The figure shows the differential IIP2 of the model's 200 samples at tt (model samples run), at code 32 and at the chosen codes, with the 12 seeded transistor samples at code 32 marked (schematic, fine two-tone deck, Differential IM2 records, section Trim vector and seeded samples).
