* Differential level table; the level of conversion k holds from the rise of PHI2 in
* conversion k - 1 to the rise of PHI2 in conversion k.
.param tlevel={1.4u + period/2 + 0.5n}
VD vd 0 pwl(0 -0.5
+ {tlevel + 0*period} -0.5 {tlevel + 0*period + 0.2n} 0.5
+ {tlevel + 1*period} 0.5 {tlevel + 1*period + 0.2n} -0.46
+ {tlevel + 2*period} -0.46 {tlevel + 2*period + 0.2n} 0.46
+ {tlevel + 3*period} 0.46 {tlevel + 3*period + 0.2n} -0.42
+ {tlevel + 4*period} -0.42 {tlevel + 4*period + 0.2n} 0.42
+ {tlevel + 5*period} 0.42 {tlevel + 5*period + 0.2n} -0.38
+ {tlevel + 6*period} -0.38 {tlevel + 6*period + 0.2n} 0.38
+ {tlevel + 7*period} 0.38 {tlevel + 7*period + 0.2n} -0.34
+ {tlevel + 8*period} -0.34 {tlevel + 8*period + 0.2n} 0.34
+ {tlevel + 9*period} 0.34 {tlevel + 9*period + 0.2n} -0.3
+ {tlevel + 10*period} -0.3 {tlevel + 10*period + 0.2n} 0.3
+ {tlevel + 11*period} 0.3 {tlevel + 11*period + 0.2n} -0.26
+ {tlevel + 12*period} -0.26 {tlevel + 12*period + 0.2n} 0.26
+ {tlevel + 13*period} 0.26 {tlevel + 13*period + 0.2n} -0.251
+ {tlevel + 14*period} -0.251 {tlevel + 14*period + 0.2n} 0.251
+ {tlevel + 15*period} 0.251 {tlevel + 15*period + 0.2n} -0.249
+ {tlevel + 16*period} -0.249 {tlevel + 16*period + 0.2n} 0.249
+ {tlevel + 17*period} 0.249 {tlevel + 17*period + 0.2n} -0.22
+ {tlevel + 18*period} -0.22 {tlevel + 18*period + 0.2n} 0.22
+ {tlevel + 19*period} 0.22 {tlevel + 19*period + 0.2n} -0.18
+ {tlevel + 20*period} -0.18 {tlevel + 20*period + 0.2n} 0.18
+ {tlevel + 21*period} 0.18 {tlevel + 21*period + 0.2n} -0.14
+ {tlevel + 22*period} -0.14 {tlevel + 22*period + 0.2n} 0.14
+ {tlevel + 23*period} 0.14 {tlevel + 23*period + 0.2n} -0.126
+ {tlevel + 24*period} -0.126 {tlevel + 24*period + 0.2n} 0.126
+ {tlevel + 25*period} 0.126 {tlevel + 25*period + 0.2n} -0.124
+ {tlevel + 26*period} -0.124 {tlevel + 26*period + 0.2n} 0.124
+ {tlevel + 27*period} 0.124 {tlevel + 27*period + 0.2n} -0.1
+ {tlevel + 28*period} -0.1 {tlevel + 28*period + 0.2n} 0.1
+ {tlevel + 29*period} 0.1 {tlevel + 29*period + 0.2n} -0.06
+ {tlevel + 30*period} -0.06 {tlevel + 30*period + 0.2n} 0.06
+ {tlevel + 31*period} 0.06 {tlevel + 31*period + 0.2n} -0.02
+ {tlevel + 32*period} -0.02 {tlevel + 32*period + 0.2n} 0.02)
BIP inps 0 v = 0.6 + v(vd)/2
RIP inps vinp 50
BIN inns 0 v = 0.6 - v(vd)/2
RIN inns vinn 50
