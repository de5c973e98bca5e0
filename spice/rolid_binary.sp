* rolid_binary
* Every cell is built from the unary cells' unit pair at the same current density in each
* finger, so the binary weights track the unary ones at every corner. Cell i: source x{i},
* cascode to the tail t{i}, switch xp{i} to outp and xn{i} to outn.
* The sources are drawn as nine unit pairs in a 3 x 3 block inside a ring of dummy pairs: b4
* on the corners, b3 on the middles of the sides, b2 in the centre, b0 and b1 one finger each
* of the middle pairs above and below it.
.subckt rolid_binary outp outn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vbn vbc vss

* b0, 1 I_u
* source one 5u/4u finger of a unit pair; the pair's other finger idles with its gate on vss
* cascode one 2u/0.5u finger a unit, as in the unary cells
* switches 1.25u per I_u at L 0.45u, two fingers as in the unary cells
xs0 x0 vbn vss vss sg13_hv_nmos w=5u l=4u ng=1
xi0 x0 vss vss vss sg13_hv_nmos w=5u l=4u ng=1
xc0 t0 vbc x0 vss sg13_hv_nmos w=2u l=0.5u ng=1
xp0 outp gp0 t0 vss sg13_hv_nmos w=1.25u l=0.45u ng=2
xn0 outn gn0 t0 vss sg13_hv_nmos w=1.25u l=0.45u ng=2

* b1, the spare, 1 I_u
xs1 x1 vbn vss vss sg13_hv_nmos w=5u l=4u ng=1
xi1 x1 vss vss vss sg13_hv_nmos w=5u l=4u ng=1
xc1 t1 vbc x1 vss sg13_hv_nmos w=2u l=0.5u ng=1
xp1 outp gp1 t1 vss sg13_hv_nmos w=1.25u l=0.45u ng=2
xn1 outn gn1 t1 vss sg13_hv_nmos w=1.25u l=0.45u ng=2

* b2, 2 I_u, one unit pair
xs2 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc2 t2 vbc x2 vss sg13_hv_nmos w=4u l=0.5u ng=2
xp2 outp gp2 t2 vss sg13_hv_nmos w=2.5u l=0.45u ng=2
xn2 outn gn2 t2 vss sg13_hv_nmos w=2.5u l=0.45u ng=2

* b3, 4 I_u, two unit pairs
xs3 x3 vbn vss vss sg13_hv_nmos w=20u l=4u ng=4
xc3 t3 vbc x3 vss sg13_hv_nmos w=8u l=0.5u ng=4
xp3 outp gp3 t3 vss sg13_hv_nmos w=5u l=0.45u ng=2
xn3 outn gn3 t3 vss sg13_hv_nmos w=5u l=0.45u ng=2

* b4, 8 I_u, four unit pairs
xs4 x4 vbn vss vss sg13_hv_nmos w=40u l=4u ng=8
xc4 t4 vbc x4 vss sg13_hv_nmos w=16u l=0.5u ng=8
xp4 outp gp4 t4 vss sg13_hv_nmos w=10u l=0.45u ng=2
xn4 outn gn4 t4 vss sg13_hv_nmos w=10u l=0.45u ng=2

* dummy ring
* 16 unit pairs of the array's own size, so edge pairs see the same neighbours
xdum vss vbn vss vss sg13_hv_nmos w=10u l=4u ng=2 m=16

.ends rolid_binary
