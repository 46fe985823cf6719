Load ripple with a quiet battery
.param ripple=0 ripple_hz=10k duty=0.65 tstop=150u
.include benches/ripple.inc
.end
