* Rhotik trim bench
.param idark=0 gain_level=0
.include trim_run.inc
.end
