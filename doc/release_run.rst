Release run
===========

The sign-off was tried with its release bars on the receiver's configuration, on the clean clone
of commit 08e5018 whose ``.ci/run`` gave the README's results, right after that run:

.. code-block:: sh

   signoff run signoff/rx.toml --release --out build/signoff/rx_release

With ``--release`` an open item fails the run. It ended as follows (the lines that are not notes
or not-applicable checks):

.. code-block:: text

   signoff 1.6c: rx (models, sky130); logs in build/signoff/rx_release
   PASS  lock         2 of 2 items passed, 0 s
   PASS  spec         28 of 28 items passed, 2534 s
   PASS  faults       3 of 3 items passed, 367 s
   SIGNOFF PASS rx: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The run took 48.4 minutes of wall time and 292.9 CPU-minutes (user plus system) on eight cores.
Every figure equals the one of the ``.ci/run`` before it, which is expected, because every bench
runs with fixed seeds and the offset bench's decisions are noise-free. The plan's latch output
time constant (``latch_output_rc`` in ``signoff/pending``) is an item of the project's own, not a
row of the specification, so it does not hold the release. ``signoff/dfe_core.toml`` was not run
with ``--release``. Its ordinary run in the same ``.ci/run`` ended ``SIGNOFF PASS``.
