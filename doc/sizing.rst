======
Sizing
======

Every CML gate is sized swing first, then tail current, then width, for unity gain at ss_lowr,
the corner of lowest gm*R (Design and Optimization of Source Coupled Logic in Multi-Gbit/s Clock
and Data Recovery Circuits, Chapter 4, Proposed Design Methodology). The latches are also sized
for a hold-loop gain of at least 2.2 and an output RC of at most 50 ps at ss_lowr. The decks are in
``benches/sizing/`` and ``make sizing`` runs each of them at tt, ss, ff and ss_lowr into
``build/sizing/``. Every figure below is from the schematic and names the deck that made it.

.. include:: sizing/bias.rst
.. include:: sizing/term.rst
.. include:: sizing/ctle.rst
.. include:: sizing/cml.rst
.. include:: sizing/latch_dac.rst
.. include:: sizing/clock.rst
.. include:: sizing/deser.rst
