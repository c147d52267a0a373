* Front end as the receiver sees it: finger sources returned through the single return, limiter inputs on the
* outputs, iref from a 20 uA source with 1 MOhm across it, the range pin behind 1 kOhm, and a flip-flop input on
* each range flag. With ramp set, the reference rises from zero over that time, as it does with the supply at
* power-up.
.include ../../cells/malor_afe.spice
.include return_single.spice
.include limiter_input.spice

.subckt fixture iin outp outn rngdrv vdd vss vpd up down ramp=0
xafe iin outp outn rng iref vdd vss vpd ctl up down sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 malor_afe
xretm sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 vss return_single_main
xretr sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8 vss return_single_replica
xlim outp outn vss limiter_input
iiref vdd iref pwl(0 {ramp > 0 ? 0 : 20u} {ramp > 0 ? ramp : 1p} 20u)
rirefpar vdd iref 1meg
rrng rngdrv rng 1k
cup up vss 5f
cdown down vss 5f
.ends fixture
