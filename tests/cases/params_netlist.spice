* cells of a run
.subckt celda_ota inp inn outp outn vcm avdd agnd ibias
.ends
.SUBCKT celda_bias avdd agnd en ib1 ib2 ib3 ib4 ib5
.ends
