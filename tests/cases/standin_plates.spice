* Stand-in for the discriminator's coupling pairs, used only to test the plate hold of the noise
* bench. Each plate is reset to vcm (vcmb for the core outputs) while phi_cal is high and then
* floats, and its stage output steps by twice the plate's shift when phi_amp rises.
.subckt sinzero vdda vddd vss inp inn ibias phi_cal phi_amp phi_latch code0 code1 code2 code3 code4 code5 range cal pd hit

* RESET LEVELS
* kick couples phi_amp into vcm, which then recovers with 100 ns.
Bvcm_source vcm_source vss V = 0.6
Rvcm vcm_source vcm 100k
Cvcm vcm vss 1p
Ckick phi_amp vcm {kick}
Bvcmb vcmb vss V = 0.45

Xcore vss vcm vcmb phi_cal phi_amp vddd corep coren standin_plates
Rreference ibias vss 100k
Rhit hit vss 1meg
.ends sinzero

.subckt standin_plates vss vcm vcmb phi_cal phi_amp vddd corep coren
Xpair2 vss vcm phi_cal phi_amp vddd x2p x2n standin_pair_plates shiftp=shift2p shiftn=shift2n
Xpair3 vss vcm phi_cal phi_amp vddd x3p x3n standin_pair_plates shiftp=shift3p shiftn=shift3n
Xpair4 vss vcm phi_cal phi_amp vddd x4p x4n standin_pair_plates shiftp=shift4p shiftn=shift4n
Xpair5 vss vcmb phi_cal phi_amp vddd corep coren standin_pair_plates shiftp=shift5p shiftn=shift5n
.ends standin_plates

* equal coupling and plate capacitors, so a plate moves by half its stage output's step
.subckt standin_pair_plates vss ref phi_cal phi_amp vddd p n shiftp=0 shiftn=0
Boutp outp vss V = 0.9 + 2*shiftp*v(phi_amp)/v(vddd)
Boutn outn vss V = 0.9 + 2*shiftn*v(phi_amp)/v(vddd)
Ccouplep outp p 100f
Ccouplen outn n 100f
Cplatep p vss 100f
Cplaten n vss 100f
Sresetp p ref phi_cal vss reset_switch
Sresetn n ref phi_cal vss reset_switch
.model reset_switch sw vt=0.6 vh=0.05 ron=1k roff=1e15
.ends standin_pair_plates

.param kick=0
.param shift2p=-10m shift2n=-11m shift3p=-20m shift3n=-22m shift4p=-5m shift4n=-6m
.param shift5p=-15m shift5n=-18m
