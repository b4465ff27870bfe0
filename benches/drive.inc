* STATIC PINS
Vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vrange range 0 {vdd*rng}
Vcal cal 0 {vdd*calbit}
Vpd pd 0 0

* PIXEL
* Each side carries half of the differential signal. A cycle's signal rises at the start of
* amplify and is held through the strobe, back at the reset level before the next calibrate.
Vpix_p pix_p 0 DC {vcmi+pixoff/2} AC 0.5
Vpix_n pix_n 0 DC {vcmi-pixoff/2} AC 0.5 180
Vsig1_p sig1_p pix_p PULSE(0 {sig1/2} {tamp} 1n 1n {tcyc-tamp-2n} {per1})
Vsig1_n sig1_n pix_n PULSE(0 {-sig1/2} {tamp} 1n 1n {tcyc-tamp-2n} {per1})
Vsig2_p src_p sig1_p PULSE(0 {sig2/2} {tcyc+tamp} 1n 1n {tcyc-tamp-2n} {per2})
Vsig2_n src_n sig1_n PULSE(0 {-sig2/2} {tcyc+tamp} 1n 1n {tcyc-tamp-2n} {per2})
Rsrc_p src_p inp 2k
Rsrc_n src_n inn 2k
