Behavioural model
=================

The Verilog-A module ``model/mixer_model.va`` describes the mixer by the balancing-factor analysis of "Characterization of IIP2 and DC-Offsets in Transconductance Mixers" (Kivekäs, Pärssinen, Halonen), Sections II.A to II.C. OpenVAF compiles it with ``make model``. The model bench (``model/bench.tcl``) takes every parameter from block simulations at the corner, runs 200 seeded mismatch samples in one ngspice session and prints the specification's IIP2 after trim and the model's gain error.

Equations
---------

Each side of the transconductor carries half the tail current and half the transconductance, split by the transconductance mismatch:

.. math::

   i_P = \frac{I_T}{2} + \frac{g_m (1 + \Delta g_m)}{2}\left(v + \alpha_3' v^3 + \alpha_2' w\right), \qquad
   i_N = \frac{I_T}{2} + \frac{g_m (1 - \Delta g_m)}{2}\left(-v - \alpha_3' v^3 + \alpha_2' w\right)

where :math:`v` is the differential voltage at the RF pins, which the model terminates in 2 × 25 Ω. The second-order current :math:`w` is :math:`v^2` passed through a zero and a pole, normalized to unity at 3 MHz, so that it leads by the phase :math:`\varphi_2` that the tail sinks give the common-mode current at the IM2 frequency:

.. math::

   \tau_p \dot w + w = k \left(v^2 + \tau_z \frac{d v^2}{dt}\right)

Each switch pair is a tanh of the LO with its own VBE offset, where the LO input is a unit sine and :math:`A_{LO}` is the fundamental of the differential base drive:

.. math::

   f_1 = \tfrac{1}{2}\left(1 + \tanh\frac{A_{LO}\,\mathrm{lo} + \Delta V_P}{2 V_t}\right), \qquad
   f_3 = \tfrac{1}{2}\left(1 + \tanh\frac{-A_{LO}\,\mathrm{lo} + \Delta V_N}{2 V_t}\right)

   i_{IFP} = f_1 i_P + f_3 i_N, \qquad i_{IFN} = (1 - f_1) i_P + (1 - f_3) i_N

The loads are :math:`R_P = R_L (1 + \Delta R/2 + t(\mathrm{code}))` and :math:`R_N = R_L (1 - \Delta R/2)`, where :math:`t` is the trim table of the core against the balanced N load, and each output drives the bench's 1 pF. The duty-cycle mechanism of the analysis is not written out as a formula. It follows from the tanh switches, whose mean conduction moves by :math:`\Delta V/(\pi A_{LO})` for a sine LO.

Parameters and their sources
----------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source, at the corner (and again at tt for the choice of code)
   * - :math:`g_m`, :math:`\alpha_3'`, :math:`I_T`
     - DC sweep of the transconductor with its bias, drains held at the emitter level of the whole mixer at rest, a least-squares fit of the odd part over ±100 mV
   * - :math:`\alpha_2'`
     - single-ended IIP2 of the whole mixer (two tones, code 32), :math:`\alpha_2' = 1/(\pi \eta\, \mathrm{iip2_{SE}})` with :math:`\eta = 0.5` and iip2 the peak pin voltage per tone
   * - :math:`\varphi_2`
     - phase of the common-mode IM2 at the two outputs in the same run, less the half turn of the falling outputs and plus the lag of the load pole
   * - :math:`A_{LO}`
     - fundamental of the differential quad base voltage in the same run
   * - :math:`R_L` and the trim table
     - DC sweep of the core over the 64 codes, with the quad off
   * - :math:`\sigma(\Delta V)`, :math:`\sigma(\Delta R)`, :math:`\sigma(\Delta g_m)`
     - 40 copies of the core and of the transconductor with the kit's mismatch sections, in four DC runs of ten copies side by side, each with its own seed (1000 times the header's seed plus the run's number); the pair offsets read from the collector currents of each pair with the other pair off, in one sweep of two points that also moves the transconductor's drive from -10 to +10 mV

The row's own header has no mismatch sections, so the bench writes its own headers with the ``_mismatch`` sections. It stops when a measured sigma is zero, which a nominal header would give. At slow_cold and fast_hot the kit's npn13G2 leaves the first Newton iterations of the operating point with a NaN temperature, and ngspice falls back to gmin stepping, which took 4 minutes for 40 copies in one netlist and 6 seconds for ten. With the bench parameter ``sigmas_only = 1`` the bench runs the copies of its corner alone and prints only the sigmas; the project's row ``switch_offset_sigma`` reads that run. Each sample keeps four normalized draws, scaled by the typical sigmas for the choice of code and by the corner's sigmas for the held run.

Model bench
-----------

The bench runs the block decks of the corner and of tt side by side, each a plain deck under ``benches/`` behind the corner's header and the netlist of the run: the paired two-tone deck at the corner (the two-tone deck at tt where the corner is another), the LO deck, the transconductor sweep and trim table (``benches/model_blocks.sp``) and four runs of the ten mismatch copies (``benches/model_copies.sp``). It then runs one ngspice session with 200 sample instances and three nominal instances (codes 32, 0 and 63). The session first runs at tt with every sample at code 32. It measures each sample's differential IM2 phasor at 3 MHz and the trim's IM2 vector from the nominal instances at codes 0 and 63, and chooses for each sample the code whose trim value lies nearest the one that cancels the IM2 along the trim's line. It then alters the model to the corner's parameters and the corner's sigmas, holds each sample's code and runs again, and finally runs with every code at 32. At tt that last run would repeat the first, so the first stands for it. The time step is fixed at 10 ps, and the bench stops if ngspice took any other step, since only a uniform grid keeps the exact bins free of error. On that grid one instance with no mismatch at code 32 reads 0.001 µV of differential IM2, and one with a 1% load mismatch reads 1.189 µV against the 1.19 µV of the balancing-factor relation. The second-order figures run with the tail current left out, which only shifts the DC level, because at a 0.7 V output level the current tolerance of the solver leaves an error of the same order as the IM2.

The bench prints the 5th percentile (the 11th lowest of 200) of the differential IIP2 after trim, the same with every code held at 32, the improvement between the two, the model's gain against the transistors' gain at -20 dBm per tone, the measured sigmas and parameters, and writes the samples to ``model_samples.csv`` in its run folder.

Figures
-------

The table gives the model bench's figures from the run of ``.ci/run`` on a clean clone that its title names, with the core extracted. The single-ended IIP2 of the transistors is an input of the model, which takes :math:`\alpha_2'` from it, so the model's own single-ended IIP2 beside it shows that the fit holds and is no comparison with the transistors.

.. begin model-figures: generated by doc/tables.py from a sign-off run, do not edit by hand

.. list-table:: Model bench figures from the sign-off run of commit 2e4d292 on 2026-12-25, core extracted
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - IIP2 after trim, 5th percentile (11th lowest of 200)
     - +111.7 dBm (quantisation floor)
     - +91.3 dBm
     - +88.8 dBm
   * - IIP2 with every code at 32, 5th percentile
     - +80.8 dBm
     - +83.0 dBm
     - +78.1 dBm
   * - Improvement by the trim
     - 30.9 dB
     - 8.3 dB
     - 10.7 dB
   * - Gain of the model, and of the transistors at -20 dBm per tone
     - 11.70, 11.77 dB
     - 12.51, 12.59 dB
     - 10.58, 10.65 dB
   * - Single-ended IIP2 of the transistors, the model's input for :math:`\alpha_2'`, and of the model built from it
     - +31.1 dBm (input), +31.0 dBm
     - +30.9 dBm (input), +30.8 dBm
     - +31.5 dBm (input), +31.3 dBm
   * - :math:`g_m`, :math:`\alpha_3'`, :math:`\alpha_2'`
     - 8.72 mS, -1.85 /V², 0.056 /V
     - 8.76 mS, -1.46 /V², 0.058 /V
     - 8.41 mS, -2.08 /V², 0.054 /V
   * - :math:`\varphi_2`, :math:`A_{LO}`, :math:`R_L`
     - 44.2°, 0.400 V, 701 Ω
     - 53.2°, 0.422 V, 763 Ω
     - 35.8°, 0.374 V, 644 Ω
   * - :math:`\sigma(\Delta V)`, :math:`\sigma(\Delta R)`, :math:`\sigma(\Delta g_m)`
     - 1.37 mV, 0.066%, 0.012%
     - 1.07 mV, 0.066%, 0.012%
     - 1.82 mV, 0.066%, 0.010%

.. end model-figures

The specification's limit of +55 dBm holds at every corner even with every code at 32. At tt the trimmed figure is the bench's quantisation floor and no measure of the trim. Each sample runs with the parameters from which its code was chosen, and every IM2 mechanism of the model lies on the trim's line, so only the IM2 of at most half a code step remains, which also bounds the improvement at tt. At the other corners the improvement is far smaller. The switches' VBE offsets follow the saturation-current ratios of the quad devices and so scale with absolute temperature, and the LO amplitude moves with the corner, while the trim's resistor ratio stays fixed, so the code chosen at tt over-corrects at slow_cold and under-corrects at fast_hot. The project's own row on the improvement at tt is met, and the stretch row and goal at every corner are listed as unmet.

Comparison with the transistors
-------------------------------

``make model-compare`` on 2026-12-24 gave the table below (paired deck at reltol 1e-5, model bench at every corner, extracted core, no mismatch for the half span). It ran on the circuit of that day, before the two-stage LO buffer and the released tails, and was not run again on the present circuit, whose half spans in the CI run are in the last table of this section. The transistors' trimmed IIP2 is projected from each seeded sample's phasor at code 32 (differential IM2 records, schematic, fine two-tone deck) and was not simulated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, half span
     - Model, half span
     - Magnitude
     - Phase
     - Within 2 dB and 5°
   * - tt
     - 1.131 µV at -163.2°
     - 1.395 µV at -167.1°
     - +1.82 dB
     - -3.9°
     - yes
   * - slow_cold
     - 1.141 µV at -162.5°
     - 1.222 µV at -164.9°
     - +0.59 dB
     - -2.4°
     - yes
   * - fast_hot
     - 0.989 µV at -165.4°
     - 1.321 µV at -166.3°
     - +2.51 dB
     - -0.9°
     - no

.. list-table::
   :header-rows: 1

   * - Seeded samples at tt
     - Transistors (12)
     - Model (200)
     - Difference
     - Within 3 dB
   * - median IIP2 at code 32
     - +91.5 dBm
     - +94.2 dBm
     - +2.6 dB
     - yes
   * - median IIP2 at the best code
     - +100.5 dBm (projected)
     - +119.7 dBm
     - +19.3 dB
     - no
   * - spread at code 32 (model: 5th to 95th percentile)
     - +80.2 to +108.5 dBm
     - +84.3 to +113.2 dBm
     -
     -

The CI row ``trim_vector_magnitude`` compares the model's half span of the trim (codes 0 and 63, no mismatch) with the transistors' from the paired deck in the same bench run, at the configuration's reltol of 1e-4. The table gives it from the CI run, with the two half spans that it compares (on the circuit before the two-stage LO buffer it read 2.40 dB at fast_hot and missed). The phase needs the paired deck at reltol 1e-5 and is compared by ``make model-compare`` (see the differential IM2 records for the deck's accuracy).

.. begin model-trim-vector: generated by doc/tables.py from a sign-off run, do not edit by hand

.. list-table:: Half span of the trim without mismatch in the sign-off run of commit 2e4d292 on 2026-12-25
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Half span, transistors on the extracted core (paired deck)
     - 1.978 µV
     - 2.481 µV
     - 1.495 µV
   * - Half span, model
     - 2.090 µV
     - 2.332 µV
     - 1.761 µV
   * - Model against transistors, ``trim_vector_magnitude`` (at most 2 dB)
     - 0.48 dB
     - 0.54 dB
     - 1.42 dB
   * - Model's half span over the transistors'
     - +6%
     - -6%
     - +18%

.. end model-trim-vector

The model passes the whole single-ended IM2 at the outputs through the loads, since it takes :math:`\alpha_2'` from the single-ended IIP2, while the transistors' trim reached about 82% of it at tt in the comparison above. So the model's half span was too large there, more so at fast_hot (the last row of the table above gives the CI run's ratio at each corner), and the part of the single-ended IM2 that the trim does not scale has not been identified.

The model's median IIP2 with every code at 32 at tt is +94.2 dBm against +91.5 dBm for the 12 seeded transistor samples (schematic, fine two-tone deck), and its 5th to 95th percentile spans +84.3 to +113.2 dBm against +80.2 to +108.5 dBm for the transistor samples. The model's trimmed median of about +120 dBm is not confirmed by the transistors, whose best codes project to a median of +100.5 dBm, because every natural IM2 mechanism in the model lies on the trim's line while the transistor samples' natural IM2 lies about 20° off it (the budget by device parameter in the differential IM2 records shows that the quad's own mechanisms, which the model leaves out, nearly cancel with eight instances but do not vanish). A sample-by-sample comparison from each seed's offsets has not been run.

The model gives the output offset from the same equations with the tail current in (:math:`I_T` through the duty-cycle and load imbalance). The model bench does not print it, because its second-order runs leave the tail current out, and the model's offset over seeded samples has not been compared with the transistors' offset sigma.
