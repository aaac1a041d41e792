===============
Design failures
===============

Each entry gives what did not work, its cause and the fix. They are kept by block.

.. include:: failures/channel.rst
.. include:: failures/bias.rst
.. include:: failures/ctle.rst
.. include:: failures/cml.rst
.. include:: failures/dac.rst
.. include:: failures/model_cost.rst
.. include:: failures/offset.rst
.. include:: failures/clock.rst
.. include:: failures/deser.rst
.. include:: failures/lane.rst
.. include:: failures/layout.rst
.. include:: failures/model.rst
.. include:: failures/scan.rst
.. include:: failures/logic.rst
.. include:: failures/flow.rst
