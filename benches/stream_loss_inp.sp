Stream loss with INP stuck high
.param ripple=0 ripple_hz=10k load_dc=0
.include benches/supplies.inc
.include benches/board.inc
.include benches/start.inc
.include build/stimulus/stuck_inp.inc
.include benches/stream_loss.inc
.end
