.subckt mdac_caps top_p bs_p bf_p ht_p hb_p top_n bs_n bf_n ht_n hb_n vss
* UNIT ARRAY
* 12 um x 12 um cap_mim_m3_1 units with the top plate (c0) on the summing-node side. The 34 units fill a
* 6 x 6 core with two inner dummies inside a ring of 28 dummies. Their common-centroid order is set
* when the core is drawn.

* Cs p side, 4 units
Xsp0 top_p bs_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xsp1 top_p bs_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xsp2 top_p bs_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xsp3 top_p bs_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Cf p side, 5 units
Xfp0 top_p bf_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfp1 top_p bf_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfp2 top_p bf_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfp3 top_p bf_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfp4 top_p bf_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Ch p side, 8 units
Xhp0 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhp1 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhp2 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhp3 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhp4 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhp5 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhp6 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhp7 ht_p hb_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Cs n side, 4 units
Xsn0 top_n bs_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xsn1 top_n bs_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xsn2 top_n bs_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xsn3 top_n bs_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Cf n side, 5 units
Xfn0 top_n bf_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfn1 top_n bf_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfn2 top_n bf_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfn3 top_n bf_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xfn4 top_n bf_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Ch n side, 8 units
Xhn0 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhn1 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhn2 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhn3 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhn4 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhn5 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhn6 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xhn7 ht_n hb_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* DUMMIES
* Both plates on vss.
Xd0 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd20 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd21 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd22 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd23 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd24 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd25 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd26 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd27 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd28 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xd29 vss vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends mdac_caps
