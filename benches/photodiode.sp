* Photodiode bench model: 2 pF junction, dark current 0.1 nA at 27 C doubling every 10 C
.subckt photodiode cathode anode c=2p
cj cathode anode {c}
bdark cathode anode i=1e-10*pow(2, (temper-27)/10)
.ends photodiode
