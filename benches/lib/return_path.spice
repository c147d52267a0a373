* Values from `python3 -m malor.return_fit` (Q 29.2 to 31.5 from 1 to 100 GHz); scale = 1 is 0.22 nH, 2 is 0.44 nH
.subckt return_path a b scale=1
l0 a n1 {189.01p*scale}
l1 n1 n2 {11.88p*scale}
r1 n1 n2 {0.08936*scale}
l2 n2 n3 {8.464p*scale}
r2 n2 n3 {0.5209*scale}
l3 n3 b {10.64p*scale}
r3 n3 b {5.287*scale}
.ends return_path
