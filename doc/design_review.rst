Design review cases that held for the plan
==========================================

Cases from the second review of the plan (read from the plan and the specification, nothing simulated), entered
where they held, each with what the project did about it.

Case 1: a code change after READY must re-target
------------------------------------------------

Once READY is high the sequencer's clock is gated off at its root (design review, R1), so any output taken
from a flop freezes until PD. A one-hot SEL held in a register would then keep the old tap, and VOUT would stay
at the old set point with READY still high, although the port table promises that a change of CODE re-targets.

What the project did: ``rtl/tonpump_seq.sv`` decodes ``sel`` from ``code`` in an ``always_comb`` block with no
flop, so SEL follows CODE with the clock stopped. An Icarus case, ``tests/test_seq.py`` with
``tests/cases/seq_code_change_tb.sv``, runs the RTL to READY at code 0, checks that the gated clock has stopped,
changes CODE to 7 and checks that SEL follows. The self-checking cocotb case that changes CODE after READY
and checks SEL belongs to the sequencer's cocotb bench, which is not built yet; the case is on
``signoff/pending`` under ``cocotb_code_change_after_ready``.
