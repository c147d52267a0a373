* Values from `python3 -m malor.return_fit` (Q 29.7 to 30.6 from 1 to 40 GHz); scale = 1 is 0.22 nH, 2 is 0.44 nH
.subckt return_path a b scale=1
l0 a n1 {191.35p*scale}
l1 n1 n2 {11.19p*scale}
r1 n1 n2 {0.06718*scale}
l2 n2 n3 {7.369p*scale}
r2 n2 n3 {0.2876*scale}
l3 n3 b {10.09p*scale}
r3 n3 b {2.519*scale}
.ends return_path
