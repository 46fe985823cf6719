* CELDA sequencer, logic in d_cosim
.subckt celda_seq en clk rst_n bias_en drive_en vio agnd
* input thresholds at half of VIO
Ainputs [%vd(en agnd) %vd(clk agnd) %vd(rst_n agnd)] [en_d clk_d rst_n_d] celda_seq_inputs
.model celda_seq_inputs adc_bridge in_low={vio/2} in_high={vio/2}

* sequencer logic, built into build/cosim by make build
Alogic [en_d clk_d rst_n_d] [bias_d drive_d] celda_seq_logic
.model celda_seq_logic d_cosim simulation="$ROOT/build/cosim/celda_seq.so"

* output edges
Aoutputs [bias_d drive_d] [bias_edge drive_edge] celda_seq_outputs
.model celda_seq_outputs dac_bridge out_low=0 out_high={vio} t_rise=300p t_fall=300p

* output resistance of a small 1.2 V cell
XRB bias_edge bias_en agnd rppd w=1u l=7u b=0                 ; about 2 kOhm
XRD drive_edge drive_en agnd rppd w=1u l=7u b=0

* wire loads
XC1 bias_en agnd cparasitic c=5f
XC2 drive_en agnd cparasitic c=5f
.ends
