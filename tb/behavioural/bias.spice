* Behavioural tail bias, development decks only
.subckt bias vdd vss vbias_dco vbias_cml vct
Edco vbias_dco vss vdd vss 0.4167
Ecml vbias_cml vss vdd vss 0.4167
Evct vct vss vdd vss 0.75
.ends bias
