* rolid_unary
* Cell i: source x{i}, cascode to the tail t{i}, switch xp{i} to outp and xn{i} to outn.
* The source of a cell is drawn as eight 2-finger unit pairs placed common-centroid (one 8 x 4
* quadrant mirrored about both axes of the array), and simulated as one 16-finger device: as
* eight parallel devices the static bench's DC sweep needed gmin stepping at most codes.
.subckt rolid_unary outp outn gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13
+ gp14 gp15 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 vbn vbc vss

* cell 0
* source 320 um2 at Veff 0.5 V: 0.16 % sigma, 0.19 % at ss_cold
* cascode 16 fingers of the bias reference's own 2u/0.5u
* switches 20u/0.45u: tail at least 1.06 V at ss, vdd 2.25 V
xs0 x0 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc0 t0 vbc x0 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp0 outp gp0 t0 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn0 outn gn0 t0 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 1
xs1 x1 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc1 t1 vbc x1 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp1 outp gp1 t1 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn1 outn gn1 t1 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 2
xs2 x2 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc2 t2 vbc x2 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp2 outp gp2 t2 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn2 outn gn2 t2 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 3
xs3 x3 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc3 t3 vbc x3 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp3 outp gp3 t3 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn3 outn gn3 t3 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 4
xs4 x4 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc4 t4 vbc x4 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp4 outp gp4 t4 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn4 outn gn4 t4 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 5
xs5 x5 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc5 t5 vbc x5 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp5 outp gp5 t5 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn5 outn gn5 t5 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 6
xs6 x6 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc6 t6 vbc x6 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp6 outp gp6 t6 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn6 outn gn6 t6 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 7
xs7 x7 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc7 t7 vbc x7 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp7 outp gp7 t7 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn7 outn gn7 t7 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 8
xs8 x8 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc8 t8 vbc x8 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp8 outp gp8 t8 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn8 outn gn8 t8 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 9
xs9 x9 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc9 t9 vbc x9 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp9 outp gp9 t9 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn9 outn gn9 t9 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 10
xs10 x10 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc10 t10 vbc x10 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp10 outp gp10 t10 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn10 outn gn10 t10 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 11
xs11 x11 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc11 t11 vbc x11 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp11 outp gp11 t11 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn11 outn gn11 t11 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 12
xs12 x12 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc12 t12 vbc x12 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp12 outp gp12 t12 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn12 outn gn12 t12 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 13
xs13 x13 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc13 t13 vbc x13 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp13 outp gp13 t13 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn13 outn gn13 t13 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 14
xs14 x14 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc14 t14 vbc x14 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp14 outp gp14 t14 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn14 outn gn14 t14 vss sg13_hv_nmos w=20u l=0.45u ng=2

* cell 15
xs15 x15 vbn vss vss sg13_hv_nmos w=80u l=4u ng=16
xc15 t15 vbc x15 vss sg13_hv_nmos w=32u l=0.5u ng=16
xp15 outp gp15 t15 vss sg13_hv_nmos w=20u l=0.45u ng=2
xn15 outn gn15 t15 vss sg13_hv_nmos w=20u l=0.45u ng=2

* dummy ring
* 52 unit pairs of the array's own size, so edge pairs see the same neighbours
xdum vss vbn vss vss sg13_hv_nmos w=10u l=4u ng=2 m=52

.ends rolid_unary
