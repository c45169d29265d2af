* Rhotik trim bench in the low range
* The tester raises gain_low 20 ns after power-up, long before start.
.param idark=0 gain_level={vdd}
.include trim_run.inc
.end
