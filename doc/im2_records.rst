Differential IM2 records
========================

The trim can only cancel what it reaches, so the differential IM2 at 3 MHz is measured with the fine two-tone deck (``benches/twotone_fine.sp``) and recorded here. Every figure on this page comes from the schematic (transistors with the kit's estimated wire loads) at tt (27 °C, 2.5 V) unless a corner is named, except in the section on the extracted core. Tones are -20 dBm each at 870 and 873 MHz, the LO is 0 dBm at 868 MHz, and the IF loads are 1 pF. Phases are those of the 3 MHz cosine referred to t = 0, with both RF tones and the LO starting as sines at t = 0, so records of one deck can be compared by phase.

At these levels a differential IIP2 of +55 dBm is a differential IM2 of about 21 µV, and +75 dBm is about 2 µV.

Measurement
-----------

The fine deck runs at reltol 1e-6, abstol 1e-14 and vntol 1e-9 with 25 ps steps, settles for 0.5 µs and evaluates a 1 µs window at the exact bins. It runs twice, with the RF drive upright and inverted, and the differential IM2 is the mean of both phasors. The mean keeps the products of even RF order and cancels those of odd order, which also land at 3 MHz with this tone plan (4 × 870 − 873 − 3 × 868 MHz, for one). The half difference is printed as ``im2_odd_uv``.

The table shows why the inverted run is needed. Each line is one scratch run of the first circuit (four quad instances), no mismatch, code 32, where the differential IM2 is zero by symmetry.

.. list-table::
   :header-rows: 1

   * - Settings
     - Differential IM2 at 3 MHz
   * - reltol 1e-4 (the default deck)
     - about 10 µV
   * - reltol 1e-6, gear, 25 ps
     - 0.81 µV at 166°
   * - reltol 1e-7
     - 0.80 µV at 169°
   * - reltol 1e-6, trapezoidal
     - 0.89 µV at 134°
   * - reltol 1e-6, 10 ps steps
     - 0.61 µV at 149°
   * - reltol 1e-6, window from 1.5 to 2.5 µs
     - 0.85 µV at 155°
   * - reltol 1e-6, RF drive inverted
     - 0.79 µV at -13°
   * - Mean of upright and inverted, reltol 1e-6
     - 0.01 µV
   * - Mean of upright and inverted, reltol 1e-5
     - 0.62 µV

Note that ngspice's ``reset`` restores the netlist's options, so the deck sets its tolerances again after each reset.

Budget of the natural IM2
-------------------------

Each line shifts one parameter of one quad device (Q1, every instance of it) and gives the change of the differential IM2 against the same circuit unshifted, both at code 32 with the upright drive only. The odd-order part is common to both runs and drops out of the difference. These were scratch runs of the fine deck's settings on the netlist that signoff writes, with ``alter`` and ``altermod`` lines added before the run. They are not a make target.

The kit draws the area of every npn13G2 instance with a 10% sigma, and the area scales IS, the currents, the capacitances and the thermal capacitance up and the resistances down together. A 5% shift of a whole device is one device sigma with four instances.

.. list-table:: First circuit, four instances per quad device
   :header-rows: 1

   * - Shift of Q1
     - Change of the differential IM2
   * - Area +5% (the kit's draw)
     - 4.02 µV at 180°
   * - IS +5%
     - 2.70 µV at 181°
   * - RE -4.8%
     - 2.55 µV at 177°
   * - BE junction capacitance (CJE, CBEO) +5%
     - 2.35 µV at -2°
   * - BC capacitances (CJC, CBCO, CJEP) +5%
     - 0.16 µV at -14°
   * - Thermal resistance -4.8%, thermal capacitance +5%
     - 0.17 µV at 140°
   * - Base resistances -4.8%
     - 0.11 µV at -51°
   * - Trim, code 63 against code 32
     - 1.09 µV at -164°
   * - Trim, code 0 against code 32
     - 1.21 µV at 18°

The quad's own response is the difference of two mechanisms of opposite sign. The VBE and RE offset acts together with the capacitance of the emitter node, where the drains of M1 and M2 sit, and the BE capacitance mismatch acts on the LO drive. Neither passes through the common-mode IM2 that the load trim acts on, so the trim reaches them only by their projection on its own line.

The same area shift was applied to circuit variants to find what moves the balance. The trim line was measured on each variant as code 63 against code 32.

.. list-table:: Variants, Q1 area +5%
   :header-rows: 1

   * - Variant
     - Area shift
     - Trim, code 63
     - Gain, IIP3, single-ended IIP2
   * - First circuit
     - 4.02 µV at 180°
     - 1.09 µV at -164°
     - 11.5 dB, 6.6 dBm, 35.0 dBm
   * - LO load 195 to 250 Ω (A_LO +28%)
     - 3.55 µV at 179°
     - 1.25 µV at -161°
     - 11.6 dB, 6.0 dBm, 34.9 dBm
   * - M1 and M2 400/0.13 µm
     - 1.45 µV at -173°
     - 1.33 µV at -167°
     - 11.1 dB, 7.4 dBm, 33.9 dBm
   * - Eight instances per quad device
     - 0.21 µV at -26°
     - 1.20 µV at -160°
     - 11.6 dB, 6.4 dBm, 34.9 dBm
   * - Eight instances, M1 and M2 400/0.13 µm, Rdeg 100 Ω
     - 2.96 µV at -1°
     - 1.65 µV at -165°
     - 12.0 dB, 6.1 dBm, 32.5 dBm
   * - Eight instances, M1 and M2 300/0.13 µm, Rdeg 80 Ω
     - 3.83 µV at 1°
     - 2.06 µV at -170°
     - 12.4 dB, 6.2 dBm, 31.5 dBm
   * - Tail sinks 240/0.5 µm
     - not run
     - 2.08 µV at -174°
     - 9.8 dB, 3.0 dBm, 29.2 dBm

With eight instances the two mechanisms nearly cancel at tt, and the per-device sigma falls from 5% to 3.5%, so the quad's share of the natural IM2 falls by a factor of about 27. The mixer now uses eight instances per quad device and keeps the first transconductor. Shorter tail sinks would double the trim's reach and turn it 10° toward the natural IM2, but they cost 1.7 dB of gain and 3.5 dB of IIP3. At fast_hot, one device at +5% area gave 0.29 µV at -162° against a floor of 0.07 µV, so the cancellation does not hold over the corners (design review, finding 17).

Trim vector and seeded samples
------------------------------

``make trim-im2`` runs the fine deck at codes 0, 32 and 63 at every corner without mismatch, then 16 seeded mismatch samples at tt (seeds 1 to 16, the kit's mismatch sections). Each sample runs ``benches/twotone_trim.sp``: code 32 upright and inverted, the nearest code by projecting the even IM2 on the step per code measured at tt, and one upright run at that code, from which the odd part of code 32 is taken off. The target writes its tables to ``build/trim_im2/report.md``.

The table below is from ``make trim-im2`` on 2026-12-24, with eight instances per quad device and no mismatch. The floor is the reading at code 32, where symmetry allows no even-order IM2.

.. list-table:: Trim vector and floor
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 63
     - Step per code
     - Half span
     - Floor at code 32
     - Floor under the half span
   * - tt
     - 1.034 µV at 20.0°
     - 1.187 µV at -165.0°
     - 0.0352 µV at -162.7°
     - 1.11 µV
     - 0.030 µV
     - 31.4 dB
   * - slow_cold
     - 1.050 µV at 16.0°
     - 1.258 µV at -158.3°
     - 0.0366 µV at -160.9°
     - 1.15 µV
     - 0.037 µV
     - 29.9 dB
   * - fast_hot
     - 0.955 µV at 19.8°
     - 1.139 µV at -161.9°
     - 0.0332 µV at -161.1°
     - 1.05 µV
     - 0.073 µV
     - 23.2 dB

The odd part that the inverted run cancels is 1.0 to 1.1 µV at tt, 1.9 to 2.0 µV at slow_cold and 0.36 to 0.46 µV at fast_hot, and it moves by up to 0.1 µV between codes 0 and 63. The trimmed run of the search takes off the odd part measured at code 32, so its reading carries an error of that order.

The seeded record below is from ``make trim-im2 SAMPLES=12`` on 2026-12-24 (seeds 1 to 12 at tt, schematic), with the runs of codes 0, 32 and 63 reused from the table above. The deck of that run chose its codes from a phasor that leaked the closing sample (see the design failures), so the codes it simulated are not the best ones. The projected columns were computed afterwards from each sample's even phasor at code 32 and the step per code at tt, assuming that the IM2 moves linearly with the code. They were not simulated. At the deck's own codes that linear prediction differs from the simulated IM2 by up to 0.15 µV.

.. list-table:: Seeded samples at tt
   :header-rows: 1

   * - Seed
     - IM2 at code 32
     - IIP2 at code 32
     - Deck's code
     - IM2 there, simulated
     - Improvement there
     - Projected best code
     - Projected IM2
     - Projected improvement
   * - 1
     - 0.046 µV at 170°
     - +108.1 dBm
     - 34
     - 0.094 µV
     - -6.1 dB
     - 31
     - 0.022 µV
     - 6.4 dB
   * - 2
     - 0.425 µV at -178°
     - +88.9 dBm
     - 18
     - 0.159 µV
     - 8.5 dB
     - 20
     - 0.114 µV
     - 11.5 dB
   * - 3
     - 0.388 µV at -9°
     - +89.8 dBm
     - 35
     - 0.301 µV
     - 2.2 dB
     - 42
     - 0.173 µV
     - 7.0 dB
   * - 4
     - 1.167 µV at 3°
     - +80.2 dBm
     - 55
     - 0.281 µV
     - 12.4 dB
     - 63
     - 0.291 µV
     - 12.1 dB
   * - 5
     - 0.210 µV at -6°
     - +95.0 dBm
     - 46
     - 0.370 µV
     - -4.9 dB
     - 37
     - 0.085 µV
     - 7.8 dB
   * - 6
     - 0.888 µV at 177°
     - +82.5 dBm
     - 9
     - 0.432 µV
     - 6.2 dB
     - 8
     - 0.314 µV
     - 9.0 dB
   * - 7
     - 0.483 µV at -2°
     - +87.7 dBm
     - 45
     - 0.131 µV
     - 11.4 dB
     - 45
     - 0.157 µV
     - 9.7 dB
   * - 8
     - 0.045 µV at 4°
     - +108.5 dBm
     - 39
     - 0.189 µV
     - -12.5 dB
     - 33
     - 0.013 µV
     - 10.5 dB
   * - 9
     - 0.257 µV at 7°
     - +93.3 dBm
     - 36
     - 0.105 µV
     - 7.8 dB
     - 39
     - 0.045 µV
     - 15.2 dB
   * - 10
     - 0.550 µV at -2°
     - +86.6 dBm
     - 43
     - 0.201 µV
     - 8.8 dB
     - 47
     - 0.177 µV
     - 9.8 dB
   * - 11
     - 0.169 µV at 21°
     - +97.0 dBm
     - 33
     - 0.171 µV
     - -0.1 dB
     - 37
     - 0.012 µV
     - 22.8 dB
   * - 12
     - 0.185 µV at 160°
     - +96.1 dBm
     - 31
     - 0.162 µV
     - 1.2 dB
     - 28
     - 0.112 µV
     - 4.4 dB

The median differential IIP2 is +91.5 dBm at code 32 and +96.4 dBm at the deck's codes, a median improvement of 4.2 dB (simulated). Projected at the best codes the median improvement is 9.8 dB and the lowest 4.4 dB. Both fall short of the 15 dB that was aimed for. The natural IM2 of these samples lies within 21° of the 0°/180° line, while the trim acts along 20°/200°, so the part across the trim line stays. Every sample is above +80 dBm before trim, 25 dB above the specification's +55 dBm.

Extracted core
--------------

Once the core was drawn, every bench simulates it from its extraction (``doc/layout.rst``). The table gives the differential IM2 of the extracted core without mismatch at tt, from scratch runs of the fine deck through ``signoff sim`` on 2026-12-24. Each run is one layout version, named by what it changed.

.. list-table::
   :header-rows: 1

   * - Layout
     - reltol
     - Code 32
     - Code 0
   * - first drawing, one track order in every row
     - 1e-6
     - 53.8 µV at 179°
     - not run to the end
   * - first drawing
     - 1e-5
     - 52.0 µV at 179°
     - 50.5 µV at 178°
   * - four track orders, shield between emitter and base straps
     - 1e-5
     - 0.48 µV at 153°
     - 0.46 µV at 51°
   * - as drawn now, tracks of a pair equally long, shields between rows
     - 1e-6
     - 0.32 µV at 171°
     - 0.81 µV at 25°
   * - as drawn now
     - 1e-5
     - 0.22 µV at 181°
     - 0.77 µV at 17°

The layout as drawn adds 0.32 µV at tt (a differential IIP2 of +91 dBm), close to the trim's line, and the trim's half span on the extracted core is 1.09 µV at 16°. The first drawing showed how much the routing matters: unequal coupling of a few femtofarads between the emitter and base tracks gave fifty times the trim's reach (see the design failures).

The trim reach row in CI takes the trim's half span from the paired deck (``benches/twotone_pair.sp``), which holds two copies of the whole mixer in one netlist, one at code 0 and one at code 63, with the drive upright. Both copies take the same time steps, so the numerical error of the differential IM2 is common to them and drops out of the difference, and the model bench runs it at the configuration's reltol of 1e-4. An earlier deck ran the two codes one after another at reltol 1e-5, each with its own time steps. The table compares them on the extracted core without mismatch, from scratch runs through ``signoff sim`` on 2026-12-24. With both copies at code 32 the paired deck reads zero at reltol 1e-4, but only because the two copies are then identical to within 1e-10 V, so that reading is no floor. The error at reltol 1e-4 is read from variants of the deck instead: a 20 ps step limit read 1.094 µV at -162.7°, the copies swapped read 1.082 µV at -161.8°, and the runs from code 0 to 32 and from 32 to 63 add to 1.102 µV at -161.5°, all at tt, so the error is 0.03 to 0.09 µV and up to 4.3°.

.. list-table:: Half span of the trim, code 63 less code 0, halved
   :header-rows: 1

   * - Deck
     - tt
     - slow_cold
     - fast_hot
   * - paired, reltol 1e-4
     - 1.129 µV at -159.1°
     - 1.153 µV at -163.7°
     - 1.002 µV at -163.8°
   * - paired, reltol 1e-5
     - 1.131 µV at -163.2°
     - 1.141 µV at -162.5°
     - 0.989 µV at -165.4°
   * - paired, reltol 1e-6
     - 1.127 µV at -163.4°
     - not run
     - 0.998 µV at -164.6°
   * - one code after the other, reltol 1e-5
     - 1.179 µV at -163.2°
     - 1.169 µV at -160.4°
     - 1.453 µV at -153.0°

The paired deck at reltol 1e-4 gives the magnitude within 1.3% of reltol 1e-5 and 1e-6 as committed, and within 4% in its variants, but its phase lies up to 4° off at tt, so the CI row on the model's trim vector judges the magnitude only and the phase is compared by ``make model-compare`` at reltol 1e-5. The earlier deck read 47% high at fast_hot, where the two runs' separate errors did not cancel.
