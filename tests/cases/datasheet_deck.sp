mismatch: a deck that runs at its own code
.param code=8
.end
