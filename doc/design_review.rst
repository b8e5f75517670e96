Design review: cases from a second review of the plan
======================================================

Cases found by reading the plan and the specification, each checked here with the shortest run
that shows it. Only the cases that held for the plan are entered.

1. The sequencer's clock runs in SLEEP
--------------------------------------

The plan left the 100 MHz clock running in SLEEP, where about 35 flip-flops would draw on the order
of 10 uA from their clock pins alone, while the powerdown bench measures only the analog core.

Handled in rtl/bt_seq.sv: the host stops ``clk`` while ``busy`` is low (SLEEP) and restarts it
before it raises ``req``; no state moves in SLEEP, so nothing is lost. ``rst_n`` is asynchronous, so
``pd = rst = hold = 1`` needs no clock edge, and every flip-flop resets to 0 (the all-zero state is
SLEEP). Shown by tests/cases/tb_code_law.sv (``make rtl-test``): with the clock stopped in WAKE,
``rst_n`` low gives ``pd = rst = hold = 1`` and ``busy = 0`` at once.

Still open: a project row for the sequencer's own current in SLEEP needs its gate netlist from the
flow, which is not built yet; it stands in signoff/pending as ``sequencer_sleep_current``.

2. busy was undefined, and a req pulse after valid could be lost
-----------------------------------------------------------------

A one-cycle ``req`` sent during RESET was looked at only when RESET ended, so it was dropped, and
``busy`` had no stated fall.

Handled in rtl/bt_seq.sv: ``busy = 1`` in every state but SLEEP. A ``req`` pulse starts a reading
only while ``busy = 0``; otherwise ``req`` is sampled in the last RESET cycle only (high: the next
reading back to back; low: SLEEP). A host that waits for ``busy`` to fall before it pulses ``req``
loses no request. Shown by tests/cases/tb_code_law.sv: a pulse in cycle 5 of RESET starts no reading,
the macro is in SLEEP one RESET (80 cycles) after ``valid``, and req held high gives back-to-back readings.
