Whole-loop start at fixed duty
.param ripple=0.1 ripple_hz=10k duty=0.65 tstop=10u
.include benches/ripple.inc
.end
