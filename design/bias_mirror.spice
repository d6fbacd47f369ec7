.subckt bias_mirror iref en en_b tail tail_ref vss

* INPUT GATE
* en isolates the diode from the iref pin in sleep, so a leaking reference cannot bias the tails
XMen iref en gate vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ 10 mV drop at 10 uA
XMoff gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ small, only holds the gate in sleep

* REFERENCE SELF-CASCODE
* Every branch is a self-cascode (long bottom in triode, wide top in weak inversion), which keeps
* the output current within about 15% down to 0.1 V of drain voltage. A plain long device loses
* about 30% there because of the strong DIBL of the halo-implanted devices.
* Each finger is one drawn unit of 5 um (top) or 1 um (bottom), and no two units share a
* diffusion in the common-centroid row, so the junction areas are those of separate units.
XM0b gate gate mid0 vss sg13_lv_nmos w=10u l=0.3u ng=2 ad=3.4e-12 as=3.4e-12 pd=2.136e-05 ps=2.136e-05 $ W/L 33, weak inversion at 10 uA
XM0a mid0 gate vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=6.8e-13 as=6.8e-13 pd=5.36e-06 ps=5.36e-06 $ W/L 4, sets about 80 mV at mid0

* MAIN TAIL
XM1b tail gate mid1 vss sg13_lv_nmos w=15u l=0.3u ng=3 ad=5.1e-12 as=5.1e-12 pd=3.204e-05 ps=3.204e-05 $ 1.5 x reference, 15 uA
XM1a mid1 gate vss vss sg13_lv_nmos w=3u l=0.5u ng=3 ad=1.02e-12 as=1.02e-12 pd=8.04e-06 ps=8.04e-06 $ 1.5 x reference

* REPLICA TAIL
XM2b tail_ref gate mid2 vss sg13_lv_nmos w=15u l=0.3u ng=3 ad=5.1e-12 as=5.1e-12 pd=3.204e-05 ps=3.204e-05 $ same as the main tail
XM2a mid2 gate vss vss sg13_lv_nmos w=3u l=0.5u ng=3 ad=1.02e-12 as=1.02e-12 pd=8.04e-06 ps=8.04e-06 $ same as the main tail

.ends bias_mirror
