Sense threshold of one extracted column on floating bitlines
* ==============================================================================
* offset.sp    input split at which dout flips, one mismatch draw
* ==============================================================================

* ngspice keeps the first seed option that it reads, so the sample's own seed
* comes ahead of the header's.
.option seed=@SEED@
.include @HEADER@
.param MC_MM_SWITCH=@MISMATCH@
.include @NETLIST@
.include @WIRES@

* the offset bench's own fixture and search
.include @FIXTURE@

@STATE@

.include @SEARCH@

.end
