Design review
=============

This table follows every finding of the review of the first plan (R1 to R9), the cases of the second review of the plan, and the findings made while the cells were designed. For each it gives the failing case, its severity, the fix, and the test or run that covers it. A row whose test belongs to a later part of the work says so.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With V_FS = 0.2 V the integrator states peak at 0.27 to 0.43 V differential, where a plain NMOS pair keeps only 5 to 42% of its incremental gm. The loop then loses 20 to 40 dB of SNR and stops toggling at small inputs.
     - high
     - The transconductor is a folded cascode with split tails and an rppd resistor between the sources, sized for a tail current of twice the peak signal current. Its incremental Gm stays within 10% of balance over +/-0.3 V differential. V_FS is set later from the extracted cell's large-signal curve.
     - Row ``gm_cell_linearity`` of the ``gm`` bench at all five corners (this part). V_FS and the -40 dBFS run belong to the ``mod`` bench, which is not built yet.
   * - R2
     - With the clock held low one DAC side stays on and offsets X and W by about 0.11 V, so the AC bench reads f0 and Q of a compressed cell.
     - high
     - Bench-only 1 GH inductors across X and W, and a DC differential limit of 5 mV.
     - The ``loop`` bench, not built yet.
   * - R3
     - No fixed ratio of the Q cell holds Q between 15 and finite over the corners when the intrinsic Q is low.
     - high
     - Cascoded outputs raise the intrinsic Q of the cells. The hand value of the sizing code is 32 and the tt target is 18.
     - Row ``gm_cell_q_intrinsic`` at tt (this part). Q over the corners with the Q cell is judged by the ``q`` row of the ``loop`` bench, not built yet.
   * - R4
     - The trim of the first plan places tt at code 8 and leaves 2% at ss_hot, and its residual of 1.8% costs 10 to 17 dB of SNR.
     - high
     - Trim span 1.45 with tt at code 6 or 7. The Gm of the cell over the corners must stay where that trim still reaches 25 MHz with the MIM 10% off.
     - Row ``gm_cell_gm_reach`` at all five corners (this part). The trim itself is built with ``gm_trim``.
   * - R5
     - The transient benches of the first plan need about 480 core-minutes, which does not fit 60 minutes on 2 cores.
     - high
     - The budget is kept in core-minutes, and every step is timed.
     - ``doc/ci_budget.md``, with the measured times of this part. The transient benches are not built yet.
   * - R6
     - Read as current per volt, the transconductor table makes the Q cell a loss, and read as admittance it moves the zero.
     - medium
     - The sign convention is stated once, and the cell's Gm is positive for inp > inn.
     - Row ``gm_cell_gm`` (a swapped sense reads negative and fails). The sampled NRZ response test belongs to the loop module.
   * - R7
     - One 2048-point SNR reading has a standard deviation of 5 to 8 dB, and trnoise does not repeat.
     - medium
     - Best of three levels at a fixed bin and seed, trrandom sources in CI.
     - The ``mod`` bench and the loop study, not built yet.
   * - R8
     - A single constant-gm reference sized like the cells gives sigma(f0) of about 6%.
     - medium
     - Reference and mirror devices sized from a written mismatch budget.
     - ``bias`` and the ``loop_mc`` bench, not built yet.
   * - R9
     - A netlist written from the placing code passes LVS with a unit missing.
     - low
     - The schematics of the primitive test cells are written from their parameters by ``mesta/netlist/primitives.py``, which does not import the layout code.
     - ``tests/test_primitive_netlists.py`` and the fault ``primitive_unit_dropped``, which must fail ``lvs``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - H(0) and H(-1) are both +1/2, so with the output stuck the comparator keeps its decision unless the tone at W exceeds the DC offset. At Q of 15 to 30 a -40 dBFS tone cannot free the loop, and the pattern 1010 carries no signal but toggles fastest. The SNR row reads only -12 to -3 dBFS and passes.
     - high
     - The ``mod`` bench must fail unless the -40 dBFS tone appears in its FFT at its expected level at every corner. Dither at the comparator or a higher minimum Q are the candidate fixes.
     - The case holds in the discrete loop (``python3 benches/studies/idle_lock.py``, 2048-point record after 6144 settling clocks, seed 1). The output locks at all ones with no tone at -40 dBFS for Q of 15 and 30 and at -26 dBFS for Q of 15. At Q = 100 it toggles at 1021 of 2047 clocks but the -40 dBFS tone reads 0.39 of its level. The modulator is not built yet, and the rule is listed under the ``snr`` row in ``signoff/pending``.
   * - 2
     - The DAC current follows the constant-gm bias, which rises with temperature, so V_FS in volts moves by 4.6 dB or more between -40 and 125 C. Levels scaled to each corner's V_FS hide it.
     - high
     - I_DAC is derived from a replica feed-in cell driven by a fixed reference voltage, so that I_DAC/Gm holds. V_FS is stated in volts and used at every corner.
     - The case holds for a constant-gm reference of kit devices with a 20 um rppd and an ideal mirror (``benches/studies/constant_gm_tempco.sp`` at tt). Its current is 6.35, 8.18 and 11.18 uA at -40, 27 and 125 C, a ratio of 1.76 (4.9 dB) that V_FS would follow. The bias and DAC are not built yet, and the rule is listed under the ``dac`` cell in ``signoff/pending``.

Findings of the cell design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A telescopic cell with its input at 0.6 V leaves the tails 0.17 V and gives a differential output conductance of about 9 uS, an intrinsic Q near 3.
     - high
     - Folded cascode with cascoded NMOS sinks. The hand output conductance is 0.82 uS.
     - Row ``gm_cell_q_intrinsic``.
   * - D2
     - The folding nodes of the cell lag its Gm by 3.2 degrees at 25 MHz in a schematic run at tt. Two integrators with that lag act like a negative damping of 0.11, more than the whole loss of the resonator, so it oscillates without a Q cell.
     - high
     - A MIM capacitor across the degeneration resistor adds the matching lead.
     - ``gm_phase_deg`` of the ``gm`` bench, printed at every corner. The resonator Q is judged by the ``q`` row of the ``loop`` bench, not built yet.
