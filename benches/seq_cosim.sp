Sequencer in ngspice, release after EN

.include cells/celda_seq.spice

* stream rail
Vvio vio_source 0 {vio}
Rvio vio_source vio 1

* 12.288 MHz clock, reset and enable behind their sources
Vclk clk_source 0 PULSE(0 {vio} 20n 0.5n 0.5n 40.19n 81.38n)
Rclk clk_source clk 200
Vrst rst_source 0 PWL(0 0 300n 0 300.5n {vio})
Rrst rst_source rst_n 1k
Ven en_source 0 PWL(0 0 1u 0 1.0005u {vio})
Ren en_source en 1k

Xseq en clk rst_n bias_en drive_en vio 0 celda_seq

* next stages: the bias generator, and the enable inputs of both gate drivers
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source avdd 0.1
Xbias avdd 0 bias_en ib1 ib2 ib3 ib4 ib5 celda_bias
XL1 ib1 ib1 avdd avdd sg13_hv_pmos w=4u l=2u
XL2 ib2 ib2 avdd avdd sg13_hv_pmos w=4u l=2u
XL3 ib3 ib3 avdd avdd sg13_hv_pmos w=4u l=2u
XL4 ib4 ib4 avdd avdd sg13_hv_pmos w=4u l=2u
XL5 ib5 ib5 avdd avdd sg13_hv_pmos w=4u l=2u
XGA avdd drive_en 0 0 sg13_hv_nmos w=2u l=0.6u
XGB avdd drive_en 0 0 sg13_hv_nmos w=2u l=0.6u
XC1 drive_en 0 cparasitic c=20f

.control
set num_threads=1
tran 0.5n 7u 0 2n
meas tran t_en when v(en)={vio/2} rise=1
meas tran t_bias when v(bias_en)={vio/2} rise=1
meas tran t_drive when v(drive_en)={vio/2} rise=1
meas tran t_low when v(drive_en)={0.1*vio} rise=1
meas tran t_high when v(drive_en)={0.9*vio} rise=1
let bias_delay_ns = (t_bias - t_en) * 1e9
let release_us = (t_drive - t_en) * 1e6
let drive_edge_ps = (t_high - t_low) * 1e12
print bias_delay_ns release_us drive_edge_ps
rusage time
.endc
.end
