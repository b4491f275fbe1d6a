.subckt busnel_fixture ep en inp inn iref outp outn vdd gnd params: residual=0

* electrodes
vhalfp ep1 ep dc 0.22
rsp ep1 ep2 1k
rep ep2 ep3 51k
cep ep2 ep3 47n
vhalfn en1 en dc 0.25
rsn en1 en2 1k
ren en2 en3 51k
cen en2 en3 47n

* coupling and residual
ccp ep3 inp 100n
ccn en3 inn 100n
rbp inp resp 20meg
rbn inn resn 20meg
vresp resp gnd dc {residual/2}
vresn resn gnd dc {-residual/2}

* reference
ibias vdd iref dc 20n
rref vdd iref 1g
cref vdd iref 1p

* loads
clp outp gnd 10p
cln outn gnd 10p

.ends busnel_fixture
