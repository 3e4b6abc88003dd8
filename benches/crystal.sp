.subckt hipxo_crystal xi xo kick=0 kick_cold=0

* 50.000 mhz series resonance, q 13,300
lm xi m1 3.3773m
cm m1 m2 3f
rm m2 m3 80
c0 xi e 1.5p

* package lead
llead e xo 25n

* 100 ns of 50 mhz drive in the arm set the motional current, about 14.8 ua peak a volt;
* kick_cold serves below 0 c
bkick m3 e v=(temper < 0 ? {kick_cold} : {kick})*sin(2*pi*50e6*time)*(time < 100n)

.ends
