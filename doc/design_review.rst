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
     - project row tail_settle (top.tail_settle_pct, 3% at most) at every
       corner, still open (-5.1% at ss_cold, +9.5% at ff_hot); the locked
       rows startup and ready_after_swing are met at every corner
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
       8.1 pF and their gates are biased at 0.83 VDDA through kit resistors.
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
