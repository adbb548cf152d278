integrator capacitor array: Ca against 20 Cs, coupling capacitances at 1 MHz

* Every net sits on its own source at 0 V dc; one top plate at a time is driven with 1 V ac and the
* current out of its bottom plate gives the coupling capacitance alone, wiring included.
xcaps sumn capp sump capn topp_a botp_a topn_a botn_a topp_b botp_b topn_b botn_b 0 integ_caps
vsumn sumn 0 dc 0 ac 1
vsump sump 0 dc 0 ac 0
vtopp_a topp_a 0 dc 0 ac 0
vtopn_a topn_a 0 dc 0 ac 0
vtopp_b topp_b 0 dc 0 ac 0
vtopn_b topn_b 0 dc 0 ac 0
vcapp capp 0 0
vcapn capn 0 0
vbotp_a botp_a 0 0
vbotn_a botn_a 0 0
vbotp_b botp_b 0 0
vbotn_b botn_b 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
alter vsumn acmag=0
alter vsump acmag=1
ac lin 1 1meg 1meg
alter vsump acmag=0
alter vtopp_a acmag=1
ac lin 1 1meg 1meg
alter vtopp_a acmag=0
alter vtopn_a acmag=1
ac lin 1 1meg 1meg
alter vtopn_a acmag=0
alter vtopp_b acmag=1
ac lin 1 1meg 1meg
alter vtopp_b acmag=0
alter vtopn_b acmag=1
ac lin 1 1meg 1meg

* Each run is its own plot, ac1 to ac6
let ca_p_ff = abs(imag(ac1.vcapp#branch))/(2*pi)*1e9
let ca_n_ff = abs(imag(ac2.vcapn#branch))/(2*pi)*1e9
let cs_pa_ff = abs(imag(ac3.vbotp_a#branch))/(2*pi)*1e9
let cs_na_ff = abs(imag(ac4.vbotn_a#branch))/(2*pi)*1e9
let cs_pb_ff = abs(imag(ac5.vbotp_b#branch))/(2*pi)*1e9
let cs_nb_ff = abs(imag(ac6.vbotn_b#branch))/(2*pi)*1e9

* A window integrates ten samples of each bank, so the mean Cs of a side sets its gain
let ratio_p_pct = 100*(2*ca_p_ff/(20*(cs_pa_ff + cs_pb_ff)) - 1)
let ratio_n_pct = 100*(2*ca_n_ff/(20*(cs_na_ff + cs_nb_ff)) - 1)
let ratio_err_pct = max(abs(ratio_p_pct), abs(ratio_n_pct))
print ca_p_ff ca_n_ff cs_pa_ff cs_na_ff cs_pb_ff cs_nb_ff ratio_p_pct ratio_n_pct ratio_err_pct
.endc
.end
