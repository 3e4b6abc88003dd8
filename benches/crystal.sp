.subckt hipxo_crystal xi xo fs=50e6 cm=3f c0=1.5p kick=0 kick_cold=0

* motional arm at series resonance fs, rm the worst esr
lm xi m1 {1/(cm*(6.283185307*fs)**2)}
cm m1 m2 {cm}
rm m2 m3 80
c0 xi e {c0}

* package lead
llead e xo 25n

* 100 ns of drive at fs in the arm set the motional current, kick*100n/(2 lm) peak;
* kick_cold serves below 0 c
bkick m3 e v=(temper < 0 ? {kick_cold} : {kick})*sin(2*pi*{fs}*time)*(time < 100n)

.ends

* the bench crystal of each range: 50.000 mhz, q 13,300 (range 0) and 25.000 mhz, q 19,900 (range 1)
.param xtal_fs = {range == 1 ? 25e6 : 50e6}
.param xtal_cm = {range == 1 ? 4f : 3f}
.param xtal_c0 = {range == 1 ? 2p : 1.5p}
