Trimmable 868 MHz downconversion mixer datasheet
================================================

The mixer is a double-balanced downconversion mixer for the direct-conversion 868 MHz receiver of an automotive keyless-entry chip, on IHP SG13G2 at 2.5 V. An sg13_lv transconductor with resistive degeneration drives an npn13G2 switching quad with rppd loads, and a limiting sg13_hv buffer drives the quad from the LO. A 6-bit rppd trim array on the IFP load adds a controllable mismatch, which you set once at test to cancel the mixer's own imbalance and so raise its differential IIP2. The replica that biases the quad bases holds the quad's collector-emitter voltage near 0.85 V over supply, process and temperature, and a clamp in it holds the bases at VSS while IREF is absent.

.. code-block:: text

     RFP, RFN ──► mixer_gm ──── EP, EN ────► mixer_core ──── IFP, IFN ──► 1 pF each
                    ▲ VGCM, VBN               ▲ BP, BN   ▲ TRIM5..TRIM0
     LOP, LON ──► mixer_lo_buffer ────────────┘
                    ▲ VLOCM, VBN, VBQ
     IREF ──────► mixer_bias ──── VBN, VBP, VGCM, VLOCM
                    └──────────► mixer_replica ──── VBQ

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

No stress beyond the operating conditions was simulated, so treat their limits as the absolute maximum ratings of the pins. The supply may ramp from 0 V in 100 ns with IREF present, absent, or arriving 300 ns after the supply. The table gives the internal stresses that these ratings keep within the device limits. The first three rows come from the CI run and the last from the bias-off peaks (see Runs). The bias-off run read the same 1.204 V as the CI run for the second row.

.. list-table::
   :header-rows: 1

   * - Stress
     - Limit
     - Worst
     - Where
   * - Largest sg13_lv terminal-pair voltage, bias on
     - 1.32 V
     - 1.038 V
     - fast_hot, LO +3 dBm, -40 °C
   * - Largest sg13_lv terminal-pair voltage, IREF absent
     - 1.32 V
     - 1.204 V
     - fast_hot, -40 °C
   * - Peak npn13G2 collector-emitter voltage, bias on, -20 dBm per tone
     - 1.3 V
     - 1.213 V
     - fast_hot
   * - Peak npn13G2 collector-base voltage, IREF absent
     - 3.8 V (BVCBO, minimum)
     - 2.631 V
     - fast_hot, 125 °C

Quad with the bias absent
~~~~~~~~~~~~~~~~~~~~~~~~~

While IREF is absent every tail is off and no current flows in the loads, so the collectors sit at VDD. The clamp in the replica holds VBQ at VSS, and the 10 kΩ bias resistors hold BP and BN there too, so each quad device carries the whole supply from collector to emitter. In the bias-off run at fast_hot (2.625 V), the log gives a settled collector level of 2.625 V (collector_avg, collector_n_avg) and an emitter level of -1 µV at 125 °C and 42 mV at -40 °C (emitter_p_avg, emitter_n_avg), each averaged over the last 100 LO periods, so vce_avg_v reads 2.625 V and 2.583 V. No bench prints the peak over the whole run. The bias-off peaks take the largest of v(IFP) and v(IFN) less v(xdut.EP) and v(xdut.EN) over the whole transient, including the supply ramp, and read 2.627 V at 125 °C and 2.583 V at -40 °C. The largest collector-base voltage, v(IFP) or v(IFN) less v(xdut.BP) or v(xdut.BN), is 2.631 V.

That is above the npn13G2 BVCEO of 1.4 V (minimum, 1.6 V target) and below its BVCBO of 3.8 V (minimum, 4.8 V target), both from the SG13G2 Process Specification, Section 3.1 (npn13g2). Its Section 4 (Attachment A: Measurement Conditions) gives the conditions under which they hold. BVCEO is measured with the base open and extrapolated from the part of the VCE(IC) characteristic at 0.3 to 0.75 mA/µm² of emitter area (condition A.p). BVCBO is measured with the emitter open at a collector-base current of 0.1 µA (condition A.q). Here the base is not open. It is held at VSS through the bias resistor and the clamp, and the emitter sits at VSS with no tail current, so the emitter injects nothing and the stress falls on the collector-base junction, which sees at most 2.63 V against the 3.8 V of BVCBO. Even at 0.1 µA per instance, the 16 instances on one base line would lift it by only 16 mV through 10 kΩ, far from turning the quad on.

During the supply ramp the LO coupling capacitors lift the bases for some tens of nanoseconds before the clamp holds them. The bias-off peaks read up to 0.81 V on the bases and a base-emitter voltage of at most 0.51 V at 125 °C and 0.68 V at -40 °C. While any base-emitter voltage was above 0.4 V, VCE stayed under 2.47 V and 2.53 V. The base is then driven through the coupling capacitor and the bias resistor, not left open, and the largest drop across a load was 31 mV, most of it the current that charges the 1 pF loads, so the quad carried at most 44 µA per load.

Note that the kit's npn13G2 model card gives a valid VCE range of 0.4 to 2.0 V and sets vce_max to 1.6 V, and the bias-off state exceeds both. The runs did not enable ngspice's operating-area warnings, so they flag nothing, and the case for safety rests on the process specification above, not on the simulated currents. The transition in which a late IREF brings the quad from 2.6 V down to its operating point was not examined for peak VCE.

Electrical characteristics
--------------------------

The conditions are those of the corners above, with the LO at 0 dBm, the trim at code 32 and 1 pF on each IF pin. Conversion gain is the differential IF amplitude over the differential RF amplitude at the pins. Every transistor figure simulates the switching core from its extracted layout (capacitance only) and the other blocks from their schematics. The CI run is the run of ``.ci/run`` on a clean clone of commit 6ce9cc4 on 2026-12-24. It records only the worst corner of each row, so the other column of such a row is left empty. Typical figures are at tt.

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
     - 10.44
     - 11.58
     -
     - dB
     - extracted core, CI run at fast_hot (min), temperature sweep at 27 °C (typ)
   * - Conversion gain, two tones at -20 dBm each
     - 10.40
     - 11.53
     -
     - dB
     - extracted core, CI run at fast_hot (min), LO sweep at 0 dBm (typ)
   * - IIP3
     - +6.47
     - +6.47
     -
     - dBm
     - extracted core, CI run with tt the worst corner, and LO sweep at 0 dBm
   * - Single-ended IIP2, no mismatch
     - +33.8
     - +34.2
     -
     - dBm
     - extracted core, CI run at fast_hot (min), LO sweep at 0 dBm (typ)
   * - Differential IIP2 after trim, 5th percentile of 200 samples
     - +89.7
     - +114.8
     -
     - dBm
     - model, CI run at fast_hot (min) and tt (typ), see the model section
   * - Peak npn13G2 collector-emitter voltage, two tones at -20 dBm each
     -
     - 1.136
     - 1.213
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
     - 4.67
     -
     - mA
     - extracted core, CI run, judged at tt only
   * - Output offset sigma before trim, 30 samples
     -
     - 2.13
     -
     - mV
     - extracted core, CI run at tt
   * - Double-sideband noise figure, an estimate from .noise
     -
     -
     - 17.5
     - dB
     - extracted core, CI run at fast_hot
   * - Conversion gain of the model against the transistors
     -
     - 0.016
     - 0.016
     - dB
     - model against the extracted core, CI run at tt, see the model section

The noise figure misses the specification's stretch row of 12 dB. The degeneration resistor and the two tail sinks, whose noise reaches the output differentially, give two thirds of the output noise at tt (Design failures, section Noise figure over the stretch row, schematic).

Typical curves
--------------

The LO sweep shows that the LO power moves the gain by under 0.1 dB and the IIP3 by under 0.5 dB over -3 to +3 dBm, because the LO buffer limits. Over the same range the single-ended IIP2 stays between +34.2 and +34.8 dBm and the peak VCE between 1.127 and 1.138 V.

.. image:: datasheet_lo_power.png
   :alt: Conversion gain and IIP3 against LO power at tt

The gain falls with temperature, from 12.08 dB at -40 °C to 10.77 dB at 125 °C at typical process and 2.5 V (temperature sweep).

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
     - 12.08 dB
     - 11.79 dB
     - 11.58 dB
     - 11.10 dB
     - 10.77 dB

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

Choose the code at test, at 27 °C and 2.5 V, and hold it over supply and temperature. The code that cancels the mixer's own imbalance is the one with the smallest differential IM2 at the IF. Apply two tones (870 and 873 MHz, -20 dBm each, LO at 0 dBm and 868 MHz) and read the differential IM2 at 3 MHz. At tt each code step moves the differential IM2 by 0.0352 µV, and the whole trim moves it by 1.11 µV either side of code 32 (Differential IM2 records, section Trim vector and seeded samples, schematic, fine two-tone deck, whose floor on the symmetric circuit is 0.030 µV at tt). At these levels a differential IIP2 of +55 dBm is an IM2 of about 21 µV.

The IM2 phasor moves along a nearly straight line as the code changes, so its magnitude has one minimum over the codes. Start at code 32, step toward the lower reading, and keep the code at which the reading rises again on both sides. The square of the magnitude is quadratic in the code, so readings at codes 0, 32 and 63 also locate the minimum without a phase measurement, and a check of its neighbours then confirms it. In the 12 seeded transistor samples at tt, the best codes, projected from each sample's IM2 at code 32, lay between 8 and 63, so expect the search to leave the neighbourhood of code 32.

Where the IM2 cannot be resolved, the DC offset between IFP and IFN can stand in for it. Each code step lowers that offset (IFP less IFN) by about 0.27 mV (the 0.70 V drop across a load times the average step, a calculation that was not simulated). The offset and the IM2 follow the same balance factor in the balancing-factor analysis of "Characterization of IIP2 and DC-Offsets in Transconductance Mixers" (Kivekäs, Pärssinen, Halonen), Section II, but the natural IM2 of the transistor samples lies about 20° off the trim's line, and no simulation has compared the code that nulls the offset with the code that nulls the IM2.

Note that the trim cancels only the part of the natural IM2 that lies on its own line. On the 12 seeded samples the median improvement at the best codes is 9.8 dB, projected and not simulated (Differential IM2 records, section Trim vector and seeded samples).

Runs
----

Every figure above names one of these runs. The datasheet runs are made by ``make datasheet``, which also draws the curves.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Run
     - Command
     - View and date
   * - CI run
     - ``.ci/run`` on a clean clone, which runs ``signoff run`` on every configuration, as recorded in Trimmable 868 MHz downconversion mixer (section Results) and in Switching core layout (section Schematic and extracted figures)
     - extracted core, tt, slow_cold and fast_hot, 2026-12-24
   * - LO sweep
     - ``signoff sim signoff/mixer.toml twotone --corner tt --at lo_dbm=-3,-1.5,0,1.5,3 -j 3 --out build/datasheet/twotone_lo``
     - extracted core, tt, 2026-12-24
   * - Temperature sweep
     - ``signoff sim signoff/mixer.toml gain --corner tt --at temp=-40,0,27,85,125 -j 3 --out build/datasheet/gain_temp``
     - extracted core, tt, 2026-12-24
   * - Trim table
     - ``signoff sim sweeps/datasheet.toml trim_table --corner tt,slow_cold,fast_hot -j 3 --out build/datasheet/trim_table``, a DC operating point of the core alone at each of the 64 codes
     - extracted core, three corners, 2026-12-24
   * - Model samples
     - ``signoff sim signoff/mixer.toml model --corner tt -j 1 --out build/datasheet/model``, the model bench at tt, whose 200 samples the IIP2 curve shows; its printed figures equal the CI run's at tt
     - model, parameters from the extracted core, tt, 2026-12-24
   * - Bias-off run
     - ``signoff sim signoff/mixer.toml idle --corner fast_hot --at iref_ua=0 --samples 0 -j 3``, which runs the idle bench at 125 °C and, through the project's own rows, at -40 and 125 °C with the LO at -3 and +3 dBm
     - extracted core, fast_hot, 2026-12-24
   * - Bias-off peaks
     - the decks of the bias-off run at 125 °C (LO 0 dBm) and -40 °C (LO -3 dBm), run again in ngspice with lines added that take the peak node voltages over the whole transient, outside any make target
     - extracted core, fast_hot, 2026-12-24
   * - Seeded samples
     - ``make trim-im2 SAMPLES=12``, as recorded in Differential IM2 records (section Trim vector and seeded samples)
     - schematic, tt, 2026-12-24

Model
-----

The Verilog-A model (``model/mixer_model.va``) gives the differential IIP2 after trim over mismatch, which the transistor benches cannot resolve in CI. The model bench measures every model parameter on the transistor blocks at the corner, chooses each of 200 seeded samples' codes at tt and holds them at the corner (Behavioural model). The figures below come from the CI run, with the core extracted. The model's IIP2 comes from each instance's differential IM2 at 3 MHz on a fixed 10 ps grid, where an instance with no mismatch at code 32 reads 0.001 µV. The transistors' half span comes from the paired two-tone deck at reltol 1e-4, whose error is 0.03 to 0.09 µV (Differential IM2 records, section Extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Differential IIP2 after trim, 5th percentile of 200 samples
     - +114.8
     - +96.2
     - +89.7
     - dBm
   * - Differential IIP2 with every code at 32, 5th percentile
     - +84.1
     - +88.7
     - +80.0
     - dBm
   * - Conversion gain of the model, two tones at -20 dBm
     - 11.52
     - 12.38
     - 10.40
     - dB
   * - Conversion gain of the transistors, the same tones
     - 11.54
     - 12.37
     - 10.40
     - dB
   * - Half span of the trim in differential IM2, model
     - 1.395
     - 1.222
     - 1.321
     - µV
   * - Half span of the trim in differential IM2, transistors
     - 1.129
     - 1.153
     - 1.002
     - µV

The specification's IIP2 limit of +55 dBm holds with every code at 32, so you need not trim for it under the kit's mismatch set. The trim adds 30.7 dB to the 5th percentile at tt, where the code is chosen, but only 7.5 dB at slow_cold and 9.7 dB at fast_hot, because the switches' VBE offsets scale with absolute temperature while the trim's resistor ratio does not. Note also that every natural IM2 mechanism in the model lies on the trim's line, while the seeded transistor samples show their natural IM2 about 20° off it, so the trimmed figures of the model are optimistic. The model's half span of the trim lies 1.8 dB above the transistors' at tt and 2.4 dB above at fast_hot.

.. image:: datasheet_iip2.png
   :alt: Differential IIP2 of the model's 200 samples at code 32 and after trim, with the transistor samples marked

The figure shows the differential IIP2 of the model's 200 samples at tt (model samples run), at code 32 and at the chosen codes, with the 12 seeded transistor samples at code 32 marked (schematic, fine two-tone deck, Differential IM2 records, section Trim vector and seeded samples).
