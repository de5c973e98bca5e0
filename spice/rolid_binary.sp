* rolid_binary
* Every cell is built from the unary cells' unit devices at the same current density in each
* device, so the binary weights track the unary ones at every corner.
.subckt rolid_binary outp outn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vbn vbc vss

* b0, 1 I_u
* 5u/4u source, 2u/0.5u cascode: one unit; switch 1.25u per I_u at L 0.45u
xs0 x0 vbn vss vss sg13_hv_nmos w=5u l=4u ng=1
xc0 t0 vbc x0 vss sg13_hv_nmos w=2u l=0.5u ng=1
xp0 outp gp0 t0 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
xn0 outn gn0 t0 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
* b1, the spare, 1 I_u
xs1 x1 vbn vss vss sg13_hv_nmos w=5u l=4u ng=1
xc1 t1 vbc x1 vss sg13_hv_nmos w=2u l=0.5u ng=1
xp1 outp gp1 t1 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
xn1 outn gn1 t1 vss sg13_hv_nmos w=1.25u l=0.45u ng=1
* b2, 2 I_u
xs2 x2 vbn vss vss sg13_hv_nmos w=10u l=4u ng=2
xc2 t2 vbc x2 vss sg13_hv_nmos w=4u l=0.5u ng=2
xp2 outp gp2 t2 vss sg13_hv_nmos w=2.5u l=0.45u ng=1
xn2 outn gn2 t2 vss sg13_hv_nmos w=2.5u l=0.45u ng=1
* b3, 4 I_u
xs3 x3 vbn vss vss sg13_hv_nmos w=20u l=4u ng=4
xc3 t3 vbc x3 vss sg13_hv_nmos w=8u l=0.5u ng=4
xp3 outp gp3 t3 vss sg13_hv_nmos w=5u l=0.45u ng=1
xn3 outn gn3 t3 vss sg13_hv_nmos w=5u l=0.45u ng=1
* b4, 8 I_u
xs4 x4 vbn vss vss sg13_hv_nmos w=40u l=4u ng=8
xc4 t4 vbc x4 vss sg13_hv_nmos w=16u l=0.5u ng=8
xp4 outp gp4 t4 vss sg13_hv_nmos w=10u l=0.45u ng=1
xn4 outn gn4 t4 vss sg13_hv_nmos w=10u l=0.45u ng=1

* estimated wiring, until drawn
cwp outp vss 20f
cwn outn vss 20f
cwbn vbn vss 15f
cwbc vbc vss 15f

.ends rolid_binary
