* CELDA amplifier with its sequencer
.subckt celda pvdd pgnd avdd agnd vio inp inn outa outb en clk rst_n t0 t1 t2 t3 t4
* sequencer, logic in d_cosim referred to ground
Xseq en clk rst_n bias_en drive_en vio agnd celda_seq

* amplifier
Xcore pvdd pgnd avdd agnd vio inp inn outa outb bias_en drive_en t0 t1 t2 t3 t4 celda_core
.ends
