* pi input network
.subckt pi_input pd tia_in lcoil=1.5n

* photodiode and pad
cpd pd 0 150f
cpad pd 0 100f

* coil, Q of 10 at 1 GHz
* Keep the coil near 1.5 nH. Its parallel resonance with the protection side then sits near 14 GHz,
* where the TIA loop gain is small, while 5 nH gives a second unity crossing near 7.5 GHz at ff_cold.
lcoil pd coil {lcoil}
rcoil coil tia_in {2*3.14159265*1e9*lcoil/10}

* protection
cesd tia_in 0 100f
.ends pi_input
