Comparator bias node
====================

The comparator bench stopped with "timestep too small" at node ibias at tt.
The ideal 10 uA reference into the bare diode gate left the node with almost no
capacitance. A 20 fF wire load on ibias, which the bias line has in any case,
fixed it.
