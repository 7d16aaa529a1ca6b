Gulf design review
==================

The plan was reviewed twice by reading it against the specification, without
simulation. Each finding below gives the failing case, its severity, the fix
taken into the design and the test or run that covers it. The status of each
check, with its latest result, is kept in the review table of the docs folder.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Write margin taken with the write port off: at sf_cold, 0.8 V, WINM
       is largest where writing is hardest, so the winm row cannot fail.
     - high
     - WINM on a write curve (WWL high, the swept node's bitline pulled low
       through gulf_wdrv, one crossing); WVNM on the write-port curve.
     - pytest curve shapes; winm row at sf_cold
   * - DR2
     - Wordline end, precharge, write enable and latch opening all on CLK
       fall: a written cell sees WWL high with both bitlines at VDD.
     - high
     - Flops at CLK rise, self-timed wordline pulse, WEN and precharge after
       the wordline is low.
     - macro bench gaps, rows interlock_precharge and interlock_write_enable
   * - DR3
     - Cell read-current spread left out of the window and absorbed by a
       per-sample trim on the measured cell.
     - high
     - Read stack of 4.6 times minimum area; swing of at least 400 mV; trim on
       rows 0 and 15, window on rows 7 and 8.
     - window bench
   * - DR4
     - One sense time in the model puts the '0' swing about 45% high.
     - medium
     - t_read and t_leak from the column transient.
     - model_window (model not built yet)
   * - DR5
     - N-curve end crossings decided by sub-pA currents at ss_cold.
     - medium
     - Sweep from -0.1 V to VDD + 0.1 V.
     - ncurve at both cold corners
   * - DR6
     - EN not captured: a runt write or a write of stale data.
     - high
     - EN captured at CLK rise with WE, A and D.
     - standby bench, row retention at every corner
   * - DR7
     - Trim midpoint a full step off; gaps and single codes accepted.
     - medium
     - One full step budgeted; FAIL on a gap, on fewer than two passing codes
       or on a failing re-read.
     - trim rule in gulf/column_slice.py with its tests; trim FSM bench (not
       built yet)
   * - DR8
     - VREF settling never tested; a transmission-gate mux cannot pass taps
       near VDD.
     - high
     - 3:8 decode into one level of PMOS pass gates; t_wake at most two
       cycles.
     - standby bench, row wake
   * - DR9
     - Bench failures that print plausible figures.
     - high
     - Patterns by real writes or initial conditions with uic, every storage
       node checked before sensing, exit non-zero on a wrong bit or a failed
       run.
     - pytest cases feeding each bench script a failed run
   * - DR10
     - Read window never judged cold.
     - medium
     - Rows window_high_cold and window_low_cold at ss_cold and sf_cold.
     - window bench
   * - DR11
     - StrongARM kickback left out of window, budget and model.
     - high
     - Offset taken in situ on the real RBL with VREF loaded by 16 sense
       amplifiers; each sense amplifier samples VREF on a local capacitor so
       both inputs float behind equal devices.
     - window bench
   * - DR12
     - CI time underestimated by a factor of three or more.
     - medium
     - Shared runs, macro runs first, time points set by the events.
     - CI log timings

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The trim search waits its settle cycle with EN low, so the string
       switches off at every code step and row 15 is sensed against an
       unsettled VREF.
     - high
     - The FSM holds EN high through the whole search and uses a discarded
       read as the settle cycle; the behavioural macro returns wrong data
       when t_wake or code settling is violated.
     - trim FSM bench (not built yet; listed as pending)
   * - R2-2
     - The window bench drives RWL from a source, 1 ns earlier than the
       decoder at ss_cold, which overstates the '0' side by about 100 mV.
     - high
     - The window and trim slices drive only CLK and the input pins; RWL,
       PRE_B and SAE come from the transistor control, decoder and sense
       delay, with the other 15 columns' gate loads as capacitors.
     - window bench
   * - R2-3
     - The reference follows the clocked EN copy, so it stays on when CLK
       stops before EN falls.
     - high
     - gulf_ctrl drives REF_EN from the EN pin or an access in progress, with
       no clock in the path.
     - standby bench, which stops CLK before EN falls
   * - R2-4
     - WINM taken near the end point reports the triode current of the
       access and pull-down devices, not the fight with the pull-up.
     - high
     - The least current is taken only where the swept node lies above the
       other storage node.
     - pytest case with a lower end-point current; winm row
