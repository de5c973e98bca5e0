* rolid_bias
* The reference is 8 unit sources and 8 unit cascodes, finger for finger the cells' own, so the
* mirror ratio holds whatever vbc is; vbc only splits the headroom.
.subckt rolid_bias iref vbn vbc vdd vss

* reference cascode, drain is vbn
* 8 fingers of 2u/0.5u: a cell's cascode finger
xcr vbn iref xr vss sg13_hv_nmos w=16u l=0.5u ng=8

* reference source, 8 I_u
* four of the cells' 10u/4u unit pairs, 2 x 2 in the middle of the ring
xsr xr vbn vss vss sg13_hv_nmos w=40u l=4u ng=8

* dummy ring
* 12 unit pairs, so the reference's pairs see the cells' surroundings
xdum vss vbn vss vss sg13_hv_nmos w=10u l=4u ng=2 m=12

* cascode gate shift, vbc = vbn + 0.50 V
* 3.98 kohm at 125.5 uA. The margin follows the resistor: 0.13 V with the resistor at the
* corner opposite to the transistors, 0.15 V or more where they agree.
xrlev iref vbn vss rppd w=1u l=15.2u

* vbc filter
* 2 kohm into 2.4 pF and the cascode gates: 20 MHz, absorbs the tails' kickback
xrf iref vbc vss rppd w=1u l=7.5u

* dummy strips beside the two
xrdum vss vss vss rppd w=1u l=15.2u m=2

* vbc decoupling
xcvbc vbc vss cap_cmim w=40u l=40u

* vbn decoupling
* 1.2 pF beside about 40 pF of source gates: 1.9 MHz with the reference's 1/gm
xcvbn vbn vss cap_cmim w=28u l=28u

.ends rolid_bias
