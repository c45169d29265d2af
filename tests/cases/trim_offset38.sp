* Rhotik trim with 38 mV of dark offset
* A dark current at the photodiode node raises the main TIA output, so outp - outn starts near +38 mV at tt.
.param idark=14.1u gain_level=0
.include ../../benches/trim_run.inc
.end
