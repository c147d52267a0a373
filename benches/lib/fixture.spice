* Front end as the receiver sees it: finger sources returned through the single return, limiter inputs on the
* outputs, iref from a 20 uA source with 1 MOhm across it, and the range pin behind 1 kOhm
.include ../../cells/malor_afe.spice
.include return_single.spice
.include limiter_input.spice

.subckt fixture iin outp outn rngdrv vdd vss
xafe iin outp outn rng iref vdd vss sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 malor_afe
xretm sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 vss return_single
xretr sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 vss return_single
xlim outp outn vss limiter_input
iiref vdd iref 20u
rirefpar vdd iref 1meg
rrng rngdrv rng 1k
.ends fixture
