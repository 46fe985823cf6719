Load ripple with a quiet battery
.param ripple=0 ripple_hz=10k duty=0.65
.include benches/ripple.inc
.end
