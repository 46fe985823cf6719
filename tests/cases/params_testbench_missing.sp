Deck builder case with a missing include
.include cells/celda_absent.spice
.end
