Comparator bench vectors
========================

The edge count of the step run read a vector that the first transient had made. After ``reset`` and the second ``tran``, that vector was no longer in the current plot, so the ``let`` lines failed and the ``if`` that should have stopped the run read a missing vector as false. The bench printed its figures without having checked the edges.

Every vector that a check reads is now set to a failing value before it is measured, and the step run computes its own threshold. If you add a check, set its vector first, because a missing vector in an ``if`` does not stop ngspice.
