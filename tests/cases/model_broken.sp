Deck that names a subcircuit nobody defines
* ==============================================================================
* model_broken.sp    unknown subcircuit, which must fail
* ==============================================================================

X1 a 0 nosuchcell
R1 a 0 1k
.tran 1n 2n
.control
run
quit 0
.endc

.end
