* rolid_bias: cascode bias mirror of the Rolid current arrays (sg13_hv, vdd domain).
*
* The bench (later an on-chip reference) sinks iref = 125.5 uA = 8 I_u from vdd into `iref`.
* Topology: low-voltage ("Sooch") cascode mirror. iref flows through Rlev into the drain of the
* reference cascode xcr, whose gate sits on the top of Rlev; the reference source xsr takes its
* gate from the cascode drain. So
*   vbn = gate of the 8-unit reference source carrying 8 I_u (the array's source gates),
*   vbc = vbn + iref x Rlev = vbn + 0.50 V (the array's cascode gates).
* The reference is 8 unit sources and 8 unit cascodes, drawn from the same unit devices as the
* cells (finger for finger), so its source drain node sits where a cell's does whatever vbc is:
* the mirror ratio holds at every corner; vbc sets only the headroom split.
* Headroom (the architecture, Budgets, Headroom): with the sizes here the static bench measures
* every cell device >= 0.23 V beyond saturation at ss_cold with the output at 2.09 V, and
* >= 0.15 V at every corner, with Rlev at that corner's resistor corner (+-10%).
* Power: iref only (125.5 uA x 2.5 V = 0.31 mW); no other branch. `vdd` is not used inside this
* first cut (the port stays for a later power-down and the 10-bit calibrated bias).
.subckt rolid_bias iref vbn vbc vdd vss

* reference cascode: 8 cascode units (2u/0.5u fingers, same as a cell's cascode), drain = vbn
xcr vbn iref xr vss sg13_hv_nmos w=16u l=0.5u ng=8
* reference source: 8 unit sources (5u/4u fingers, the 1-LSB device); 8 I_u here -> I_u per unit
xsr xr vbn vss vss sg13_hv_nmos w=40u l=4u ng=8

* level shift for the cascode gates: 3.98 kohm rppd (260 ohm/sq, 15.2 sq + heads) x 125.5 uA
* = 0.50 V. tc1 170 ppm/K. With its +10% at wcs (the ss corners) and -10% at bcs (ff_hot),
* source and cascode stay >= 0.15 V beyond saturation; the off-corner pairs would leave 0.13 V
* (ss_hot at -10%: source) and 0.14 V (ff_hot at +10%: reference cascode).
xrlev iref vbn vss rppd w=1u l=15.2u

* vbc line: 2 kohm rppd into 2.4 pF MIM and about 2 pF of cascode gates (a 20 MHz low-pass):
* isolates the cascode gates of 42 cells from the iref pin and absorbs their kickback when the
* tail nodes step (a full-scale step moves vbc by about 9 mV and I_d by < 0.01 LSB after 1 ns).
xrf iref vbc vss rppd w=1u l=7.5u
xcvbc vbc vss cap_cmim w=40u l=40u

* vbn line: 1.2 pF MIM to vss beside about 40 pF of source gates of both arrays (their own
* decoupling); with the reference's 1/gm (2.0 kohm) vbn has a 1.9 MHz pole (tt).
xcvbn vbn vss cap_cmim w=28u l=28u

.ends rolid_bias
