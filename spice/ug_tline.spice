* ug_tline lumped transmission line

.subckt ug_tline a b gnd z0=50 deg=90 q=20
* PER-SECTION VALUES AT 140 GHz
.param w0 = {2*3.14159265*140e9}
.param theta = {deg*3.14159265/180/6}
.param ls = {z0*theta/w0}
.param cs = {theta/(w0*z0)}
.param rs = {w0*ls/q}   $ Q from series loss alone, 20 unless a sweep sets it

c0 a  gnd {cs/2}
l1 a  n1a {ls}
r1 n1a n1 {rs}
c1 n1 gnd {cs}
l2 n1 n2a {ls}
r2 n2a n2 {rs}
c2 n2 gnd {cs}
l3 n2 n3a {ls}
r3 n3a n3 {rs}
c3 n3 gnd {cs}
l4 n3 n4a {ls}
r4 n4a n4 {rs}
c4 n4 gnd {cs}
l5 n4 n5a {ls}
r5 n5a n5 {rs}
c5 n5 gnd {cs}
l6 n5 n6a {ls}
r6 n6a b {rs}
c6 b  gnd {cs/2}
.ends ug_tline
