Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it. Each finding below names the case
that failed, how the plan or the circuit was changed, and what in this
project covers it now. A "pending" entry is listed in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_hot, low band, code 3 at the most varactor capacitance runs near
       2.1 GHz where R_TK is about 190 ohm. With 23 mS per device k is 2.2.
     - breaks loop_gain
     - Pair sized for 31 mS at 2.5 mA and ss_hot (W = 300 um, 8.3 uA/um from
       the gm/ID table), R_TK taken at the bottom of the grid.
     - locked row loop_gain through the kgain bench, least over every code
       and both VTUNE ends in both bands
   * - Low band with 11% tuning per code and 3.5 to 4% steps misses the band
       at ss, where the MIM moves the band down by 2.7%.
     - breaks band_cover
     - Varactors sized for about 14% per code in the low band, trim unit for a
       2.5 to 3% step.
     - locked row band_cover through the cover bench at every corner
   * - After FC falls, VG settles only through R_F C_F (over 1.6 us), so a 1%
       error on VG leaves the tail 8 to 11% low for the whole run.
     - breaks startup and ready_after_swing
     - Replica fed from a low-threshold, long-channel PMOS mirror whose drain
       sits near the diode's voltage, released through a transmission gate.
     - project rows tail_settle (top.tail_settle_pct, 3% at most) at every
       corner and tail_settle_mismatch over the ten samples, met since HOLD
       lets the diode finish VG past R_F (doc/notes/replica-settling.md);
       the locked rows startup and ready_after_swing
   * - pd at ff_hot with the REFCLK driver on the IP's VDDD reads about
       2.9 uA.
     - false failure of powerdown_current
     - Drivers, IREF source and load fixture sit on bench supplies of their
       own. Only VDDA, VDDD and IREF are measured, through 0 V sources.
     - ``benches/harness.spice``, pd's per-pin figures
   * - ff_hot, high band, 3.25 GHz: 5 mA into 286 ohm gives 0.91 V peak and
       2.24 V across a varactor's oxide.
     - breaks the product (oxide)
     - Tail drops to 3.5 mA with BAND. Varactors are AC coupled through
       8.1 pF, and their gates are biased through kit resistors (first from
       0.83 VDDA, now from a reference referred to VSS, findings 9 and 10).
     - project row oxide_stress (top.vox_max_v, 1.98 V at most) at every
       corner; model_swing is pending with the model
   * - EN just after a REFCLK edge at ss_cold with a 12-cycle count leaves
       3 ns of the 100 ns wake-up.
     - product margin
     - READY after 10 cycles of the synchronised EN.
     - project rows ready_time (top) and sequencer_ready (seq_cells); the
       sequencer's own bench is pending
   * - Buffer swing follows its poly load, 412 to 426 mVppd at ff_hot with
       a buffer sized at ss_hot.
     - buffer_swing at risk
     - Buffer sized at ff_hot for 480 mVppd or more.
     - project row buffer_swing_sized (buf bench at ff_hot), locked rows
       buffer_swing and buffer_swing_mismatch

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Rows that the specification asks on extracted transistors (band cover,
       start-up, the model's swing) are judged on the schematic, so 0.1 pF of
       layout capacitance can move the low band out of range unseen.
     - breaks band_cover after layout
     - Not built yet. The drawn core gets a configuration of kind analog that
       runs cover, top and the model's swing comparison on the extracted
       core at every corner and in both bands, against the same limits.
     - pending (vco_core_layout)
   * - No bench shows that the tail filter resonates at 2 f0. A reversed BAND
       polarity on C_S passes every locked row.
     - the defining technique can fail unseen
     - tailfilter bench: resonance of node S (rising zero of its
       susceptance, with the pair biased at its operating point) over twice
       the tank resonance.
     - project row tail_filter (0.9 to 1.1) at every corner in both bands
   * - With EN already high as VDDD ramps, the flip-flops are never reset and
       READY can rise with C_F still charging through R_F.
     - product
     - Port rule: EN must be held low for at least 1 ns after VDDD is valid
       (the flip-flops' reset pulse width is 0.42 ns at the slow corner). The
       README's port table states it.
     - every start-up bench follows the rule (EN low at the operating point);
       no bench powers up with EN high

Review of the first circuit and of the wake-up change
-----------------------------------------------------

The first circuit was run at tt in the low band (code 1, VTUNE = 0.9 V)
with plain decks around its top level, and a fresh reviewer then read the
changed plan and worked hand cases through it. Findings 8 and 9 come from
those runs, 10 to 14 from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The varactor gate-bias divider opened in power-down, so VB and both
       gates woke at VDDA. The frequency 30 to 50 ns after EN was 2388.8 MHz
       against 2537.5 MHz settled (-5.9%, below the band) and still
       2476.9 MHz 1.1 us after EN.
     - breaks the product
     - The gates are referred to a VSS reference that FC
       precharges. A unity-gain wake-up buffer, on while FC or HOLD is high,
       copies the reference onto VB and, through 300 ohm transmission gates,
       onto both gates while FC is high.
     - project rows wake_frequency and
       wake_frequency_mismatch (top: run 1 from READY against the settled
       run). Met at tt and ff_hot, pending at ss_hot and ss_cold
   * - The gate bias was 0.83 VDDA while VTUNE is referred to VSS. VDDA
       from 1.80 to 1.85 V moved the frequency by -433 MHz/V.
     - breaks the product
     - Two diode-connected nfet_01v8 in weak inversion, fed by a
       copy of IREF, set the gate bias (1.24 V at tt). No divider from VDDA.
     - project row supply_pushing (pushing bench) at every
       corner in both bands
   * - A reference near 1.49 V leaves its current source 0.13 V at 1.62 V
       and ss, where it enters triode and follows VDDA again. An NMOS
       precharge switch can't pass 1.49 V from a 1.62 V gate.
     - breaks pushing at ss_cold and ss_hot
     - Reference at 1.24 V at tt and 1.35 V at ss_cold, which
       leaves its PMOS source 0.27 V at 1.62 V and 0 C. The precharge and
       hold switches are transmission gates with low-threshold PMOS.
     - project row varactor_reference_headroom (gatenoise
       bench) and supply_pushing at the ss corners
   * - Above the gate network's corner the coupling MIM carries the tank's
       common mode (VDDA) onto the gates, so a 10 mV step after READY kicks
       the frequency by 4 to 4.6 MHz. A DC pushing row can't show it.
     - product (fast supply noise)
     - None in the circuit. It is a property of the AC-coupled
       varactor on an NMOS-only tank and is stated.
     - kick_mhz of the pushing bench, printed at every corner
       and not limited; the datasheet statement comes with the datasheet
   * - The settled run is not settled. The varactors rectify the swing and
       their gates drift through the 530 ns gate time constant (about
       -1 MHz per 100 ns), so 20 ns cover runs read 5 to 10 MHz high at the
       band tops.
     - cover margin optimistic, 0.2% row decided by run length
     - Every settled reading (top's settled run, each cover
       run, the pushing bench's slow runs) starts with an offset pass that
       measures the gates' mean while oscillating, then restarts with the
       gates moved by that offset.
     - ``make longrun`` (2.5 us), recorded in
       doc/longrun.md. On the first circuit the short readings were 0.16 to
       0.34% above the final frequency. On the present circuit the settled
       run reads -0.003% (low band) and -0.005% (high band) from the final
       frequency at tt, but at ss_cold in the high band the network has not
       settled at 2.5 us and the long run gives no final frequency, so the
       claim is pending (longrun)
   * - A precharge strong enough for FC loads the tank, so the swing and the
       rectified gate offset jump when it lets go. With replica offset and
       the tail step the high band sits 0.29 to 0.33% off at READY
       (ss_hot, 3 sigma).
     - breaks the 0.2% row
     - HOLD holds both gates on VB through about 1.6 kohm from FC's
       fall to READY, and the buffer stays on 2 ns longer to take up the hold
       switches' charge.
     - wake_frequency_mismatch (10 samples at tt), and the
       buffer's stability rows wake_buffer_peaking and wake_buffer_states
       (wakebuf bench, with FC and HOLD forced in each phase)
   * - Each 53 kohm gate resistor leaves 9.3 nV/rtHz on its gate at 1 MHz,
       about -111.5 dBc/Hz at ff_hot in the high band, and none of it is in
       F = 1 + F_pair + F_tail.
     - phase-noise row optimistic or failing
     - Gate resistors of 0.5 Mohm (about 3 nV/rtHz on each gate
       at 1 MHz) and a reference filter near 60 kHz (0.35 Mohm, 7.2 pF).
     - project rows gate_noise_p and gate_noise_n (gatenoise
       bench, 4 nV/rtHz at most) at every corner. The model's fourth term
       comes with the model

Review of the tail filter change
--------------------------------

The model's swing missed the transient swing by up to 27% because the
filter at S resonated below 2 f0 while the VCO oscillated, although the
tailfilter bench, which read S with the pair biased, put it on 2 f0
(doc/notes/model-swing.md). C_S was resized and the benches now read S with
the core powered down. A fresh reviewer read the specification, the plan and
a description of the change and worked hand cases and reduced ngspice decks
of its own (an ideal-capacitor tank, a 200 um pair, an ideal tail source),
not the project's netlists. The first finding below is the one that started
the change, the others are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Read with the pair biased, S resonated at 1.00 of 2 f0 at tt. With
       the pair off it resonated at 0.90 (low band) and 0.875 (high band), and
       in oscillation the rest of S presented 11.6 - j18.3 ohm at 2 f0. The
       pair drew 3.55 mA of 2 f0 current against 4.88 mA DC, and its
       fundamental was 1.28 times (2/pi) I_TAIL, so swing_err_pct read 18.8
       to 27.0%.
     - breaks model_swing
     - C_S of 0.54 pF fixed and 1.2 pF switched, and S read with
       the core powered down (1.044 and 1.046 at tt).
     - locked row model_swing (13.9% and 12.4% at tt) and project
       rows tail_filter and core_tail_filter at every corner
   * - With S on resonance, all the 2 f0 noise current that passes the tail
       inductor reaches the pair, where the mistuned C_S used to shunt part
       of it. In the reduced decks the folded tail noise rose by 2.6 to
       6.4 dB.
     - product margin (a few tenths of a dB in all)
     - None. The model's tail term already takes the noise current into a
       pinned S from a copy of the tail and its inductor, which does not
       depend on C_S, so it counts all of that current.
     - phase_noise, whose F_tail did not move with the change
       (1.24 and 0.72 at tt)
   * - The lower swing and the pair's larger share of the 2 f0 current make
       the oscillator itself about 2 to 3 dB noisier in the reduced decks,
       and the model does not show the part that comes at equal swing.
     - product margin
     - None. The model's swing is still 12 to 16% below the transient swing,
       so it stays on the safe side there, and the worst estimate
       (-112.0 dBc/Hz) is 8 dB inside the limit. ngspice has no periodic
       noise analysis to check the remainder.
     - stated here and in the datasheet
   * - The 0.9 to 1.1 window catches a wrong tail inductor only beyond about
       +32% or -12%. At +25% (0.625 nH) the reduced decks read 0.916, and
       only the swing agreement fails (24.8%).
     - measurement only
     - None in the window. A detuned filter lets 2 f0 current through again,
       so model_swing fails with it. The planted 0.75 nH fault reads 0.854
       and 0.859 on tail_filter and 21.6% and 21.5% on model_swing at tt.
     - locked row model_swing, the fault tail_inductor_value
   * - The change's hand figures do not close with 0.5 nH, 5.4 pF and the
       stated C_S unless about 0.69 pF of parasitic sits at S.
     - documentation
     - The figures are simulated, not derived. The benches print the tank
       frequency (code 1, mid VTUNE) and the S resonance they divide.
     - tailfilter and core_tail benches (f0 and fs)
   * - The plan's swing budget of 0.5 to 0.65 V peak differential does not
       hold. The transient swing is 0.90 V at tt in the low band and the
       model's is 0.67 to 0.83 V, so the pair's gates go higher at ff_hot
       than the budget assumed.
     - product margin (oxide)
     - None. The gate-oxide voltage is measured at every corner on every
       device that sees the swing.
     - project row oxide_stress (1.98 V at most)
   * - The powered-down reading includes the pair's off-state source and
       overlap capacitance and leaves out its on-state gate capacitance, so
       it sits 2.5 to 5.7% below the resonance of the network alone.
     - measurement only
     - The rows are stated as the resonance of S with the core powered down,
       the pair present. That is the reading that the swing agreement was
       tuned against.
     - the rows' descriptions in signoff/vco.toml and signoff/vco_core.toml

Review of the drawn core
------------------------

The landed design met every specification row on the extracted core. It was
then read block by block and run with decks of its own around the extracted
top level, which found findings 15 to 19. The repairs changed the plan, and
one fresh reviewer, given only the specification and a description of the
changed circuits, worked cases through them with hand calculations and small
decks of its own. Its findings are R1 to R5.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15: ff_hot, low band, code 0, VTUNE = 0.2 V: the off trim switches'
       drains reach 2.388 V with their gates at 0 V (band switch 2.311 V and
       trim 2.321 V in the high band, C_S's switch 2.165 V). Each off channel
       idled at VDDA and carried the tank swing. The oxide row read only the
       varactors, the pair and the buffer inputs.
     - breaks the product (oxide)
     - Off channels idle on VIDLE, a follower of the varactor reference
       (about 0.6 V), on channels are pulled to VSS by a small NMOS, and the
       switch drivers run on SVDD, 45 to 75 mV under VDDA
       (doc/notes/switch-oxide.md). The wake-up buffer's output, which the
       precharge switches' gates on FCB face, is parked a diode above VSS,
       so FCB's ripple stays off the oxide limit (1.943 V at ff_hot).
     - project rows oxide_all (the oxide bench: every MOSFET on the tank, on
       S and one MIM away, codes 0 and 3, both VTUNE ends, every corner) and
       oxide_stress (top, now with every switch node)
   * - 16: 1.2 us wake-up runs, high band: +0.39% at tt and +3.46% at
       ss_cold after READY, the gates 29 and 160 mV short of their running
       value and VB then dragged down by them over microseconds.
     - breaks the burst-mode use
     - The reference's current and the buffer's tail come from VGD, the IREF
       diode's gate ahead of the bias filter. A booster makes REF five times
       as stiff while waking, VB is tied to REF during HOLD, and the buffer's
       tail is doubled (doc/notes/varbias-ss-hot-wake.md, attempts 5 to 8). Met at
       tt, ss_cold and ff_hot (+0.07 to +0.13%); ss_hot still misses with +0.39% (low
       band) and +0.57% (high band) after ten recorded attempts.
     - project rows wake_frequency (open for ss_hot) and
       wake_frequency_mismatch, and make longrun (run 1 to 2.5 us with
       reltol = 1e-6)
   * - 17: pd at ff_hot: 1.350 of 1.602 uA flowed into IREF through the
       low-threshold PMOS half of the diode's gate switch.
     - product margin, wrong pin description
     - Regular-threshold PMOS with its well on the pin (doc/notes/iref-powerdown.md).
     - project row iref_powerdown (pd, 0.1 uA or less at ff_hot)
   * - 18: ff_hot: 0.95 V peak differential swing in the low band and about
       0.1 V across the conducting pair device at the swing's peak, so the
       model's (2/pi) I_TAIL R_TK reads 13% low there.
     - the ff_hot phase-noise estimate is optimistic by an amount the model
       cannot give
     - Stated in the datasheet beside the ff_hot figures; the circuit is
       unchanged for it.
     - top's printed vds_min_v at every corner (0.10 V at ff_hot in the low band, 0.19 V in the high band)
   * - 19: the model bench's deck writing and parsing had no known answer:
       tail noise read at f0, C_TOT = dbdf/(2 pi), one gate for the mean of
       two, a missing square or G_TK = gnet + gm would all have passed.
     - the main figure unguarded against a factor slip
     - Known-answer decks on an ideal stand-in for the VCO, run through the
       bench's own deck writing, parsing and arithmetic. Each of the slips was
       applied by hand to a scratch copy and failed at least three tests.
     - tests/test_model.py (tests/cases/model/)
   * - R1: the switched-off wake-up buffer leaks into VB after READY and
       moves it by up to 67 mV at ff_hot.
     - would break wake_frequency at ff_hot
     - None needed in this design: VB's path to the buffer is two switches
       that open when FC falls, and the buffer's output is parked in power-down.
       The reviewer's deck had kept the buffer on VB.
     - wake_frequency at ff_hot (+0.066% and +0.074%) and powerdown_current
   * - R2: off switches parked at VIDLE instead of VDDA add junction
       capacitance, about 15.7 fF differential at ss_hot (about -21 MHz at
       3.25 GHz, high band, code 0).
     - band cover margin
     - None needed: the drawn core's cover margin at ss_hot stays positive.
     - locked row band_cover (40.6 MHz at ss_hot in the low band, the least)
   * - R3: the regular-threshold PMOS half of the IREF diode's gate switch,
       with its well at VDDA, never turns on at ss_cold, and the NMOS half is
       off there too, so the diode closes through about 100 kohm and VGD
       settles slowly.
     - erodes the fast-charge budget
     - The PMOS half is 40 um wide with its well on the pin (2.8 kohm at
       ss_cold in the reviewer's deck, 6.7 pA of leakage at ff_hot).
     - project rows tail_settle and tail_settle_mismatch, iref_powerdown
   * - R4: the wake-up buffer has a fixed offset from its output headroom,
       -56 mV at ss_cold to +41 mV at ff_hot.
     - margin only
     - VB is tied to the boosted reference during HOLD, so the offset is not
       on VB at READY.
     - wake_frequency
   * - R5: the idle resistors of switched-on units keep drawing current from
       VIDLE into the pull-downs, so the bias draws 0.5 to 0.6 mA at tt
       against a 0.4 mA budget.
     - budget only
     - Accepted: the supply current stays within the specification's 9 mA
       (7.10 mA at tt in the low band).
     - locked row supply_current
   * - L1: make longrun at ss_cold in the high band: VB leaves HOLD on the
       boosted reference, 21 mV above the reference's DC level, and at 2.5 us
       the gates are past that level and still rising, so the run gives no
       final frequency; an exponential fit puts the frequency after READY
       about +0.30% above its end.
     - the wake-up rows at ss_cold compare against a level the VCO does not
       settle at
     - None yet (doc/notes/longrun-ss-cold-settled.md).
     - make longrun (doc/longrun.md), open item longrun
   * - D1: the documents named neither the loop gain's gm and R_TK nor the
       settled power-down current, so a reader could judge either wrongly.
     - documents only
     - Both conditions and the README name them.
     - loop_gain (kgain), powerdown_current (pd)

Planted faults
--------------

Each fault is a patch in ``tests/faults`` that signoff applies to a copy of the
project. The figures are those of the sign-off run that the README's results
table names.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Fault
     - Caught by
     - Note
   * - The tail takes BAND where it needs its complement, in vco_core's
       schematic and layout (``tail_segment_layout``)
     - loop_gain (signoff/vco.toml)
     - loop_gain reads 1.69 (low band) and -86.6 (high band) at ss_hot,
       against 2.5 or more.
   * - The same slip in the schematic alone (``tail_segment_polarity``)
     - lvs (signoff/vco_core.toml); a listed miss in signoff/vco.toml
     - The core is simulated from its layout, so the patched schematic no
       longer matches the extraction and the loop_gain runs stop at
       signoff's extraction check.
   * - The pair's cross-coupling drawn uncrossed (``pair_gates_uncrossed``)
     - lvs (signoff/vco_core.toml)
     -
   * - The buffer's power-down pull-up on the wrong rail
       (``buffer_pulldown_rail``)
     - powerdown_current
     -
   * - The tail inductor typed as 0.75 nH (``tail_inductor_value``)
     - tail_filter
     - In a patched copy it also fails model_swing (21.6% at tt) and lowers
       the model's F_tail from 1.24 to 0.59 in the low band (before this
       review's repairs).
   * - The cycle counter enabled by EN instead of the synchroniser's output
       (``seq_ready_unsync``)
     - seq_bench
     -
