Ripple rejection at 10 kHz
.param ripple=0.1 ripple_hz=10k duty=0.65 tstop=150u
.include benches/ripple.inc
.end
