* pi input network
.subckt pi_input pd tia_in lcoil=1.5n

* photodiode and pad
cpd pd 0 150f
cpad pd 0 100f

* coil, Q of 10 at 1 GHz
lcoil pd coil {lcoil}
rcoil coil tia_in {2*3.14159265*1e9*lcoil/10}

* protection
cesd tia_in 0 100f
.ends pi_input
