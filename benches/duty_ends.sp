Whole loop at the ends of the duty range
.param ripple=0 ripple_hz=10k duty=0.02 tstop=20u
.include benches/ripple.inc
.end
