* =============================================================================
* cp.sp  Dual steered charge pumps, current set by the divide ratio
* =============================================================================
.subckt cp up upb dn dnb vbn sel0 sel1 vctrl vbp vdd vss

* Each source and sink is I_unit x (7 + sel0 + sel1), so the current follows N.
* A unit is a switch at the rail end, a stack of 40 nm devices and a wide top
* device on one gate. The reference is a beta multiplier, so the unit current
* goes as absolute temperature over the resistor spread, and pump 2's step
* across Rz follows the oscillator's gain from vbp at every corner.

* select inverters
Nsel0p       sel0b         sel0     vdd           vdd pmos_lvt l=20n nfin=1   $ static select, size free
Nsel0n       sel0b         sel0     vss           vss nmos_lvt l=20n nfin=1   $ as Nsel0p
Nsel1p       sel1b         sel1     vdd           vdd pmos_lvt l=20n nfin=1   $ as Nsel0p
Nsel1n       sel1b         sel1     vss           vss nmos_lvt l=20n nfin=1   $ as Nsel0p

* reference from a resistor
* A copy of the tail density carried 0.70 times its tt current at ss and 1.47
* times at ff, against the 1.15 and 0.91 that the vbp gain and Rz ask for.
Nbm_p1a      ref_p1s       ref_pg   vdd           vdd pmos_lvt l=40n nfin=16  $ stack of two holds the mirror's drain error down
Nbm_p1b      ref_ng        ref_pg   ref_p1s       vdd pmos_lvt l=40n nfin=16  $ as Nbm_p1a
Nbm_p2a      ref_p2s       ref_pg   vdd           vdd pmos_lvt l=40n nfin=16  $ as Nbm_p1a
Nbm_p2b      ref_pg        ref_pg   ref_p2s       vdd pmos_lvt l=40n nfin=16  $ as Nbm_p1a
Nbm_n1       ref_ng        ref_ng   vss           vss nmos_lvt l=40n nfin=4   $ 11 uA a branch at tt, moderate inversion
Nbm_n2       ref_pg        ref_ng   ref_src       vss nmos_lvt l=40n nfin=32  $ 8 times Nbm_n1, 88 mV across Rbm at tt
Rbm          ref_src       vss      {8k*res_scale}                            $ spreads with Rz, so the step across Rz does not
Nref         pbias         ref_ng   vss           vss nmos_lvt l=40n nfin=19  $ 4.75 times Nbm_n1, 52 uA at tt

* reference start-up
* The multiplier also rests with no current. Until the sense device carries
* the branch current, the vbn stack holds ref_st low and Nkick lifts ref_ng.
Nsu_p        ref_st        ref_pg   vdd           vdd pmos_lvt l=40n nfin=4   $ outruns the vbn stack at every corner
Nsu_n1       ref_su1       vbn      vss           vss nmos_lvt l=40n nfin=1   $ stack of four, about 1 uA
Nsu_n2       ref_su2       vbn      ref_su1       vss nmos_lvt l=40n nfin=1   $ as Nsu_n1
Nsu_n3       ref_su3       vbn      ref_su2       vss nmos_lvt l=40n nfin=1   $ as Nsu_n1
Nsu_n4       ref_st        vbn      ref_su3       vss nmos_lvt l=40n nfin=1   $ as Nsu_n1
Nkick        ref_ng        ref_st   vdd           vdd pmos_lvt l=40n nfin=1   $ off with ref_st within 50 mV of vdd

* pmos reference diode
Npd_sw       pd_sw         vss      vdd           vdd pmos_lvt l=20n nfin=32  $ on switch, matches the unit switches
Npd_b1       pd_s1         pbias    pd_sw         vdd pmos_lvt l=40n nfin=63  $ 15.75 units set the unit to 3.29 uA at tt
Npd_b2       pd_s2         pbias    pd_s1         vdd pmos_lvt l=40n nfin=63  $ as Npd_b1
Npd_b3       pd_s3         pbias    pd_s2         vdd pmos_lvt l=40n nfin=63  $ as Npd_b1
Npd_b4       pd_s4         pbias    pd_s3         vdd pmos_lvt l=40n nfin=63  $ as Npd_b1
Npd_t        pbias         pbias    pd_s4         vdd pmos_lvt l=20n nfin=252 $ wide top of the unit, diode drain

* nmos reference diode, fed by a 16-unit copy
Npl_sw       pl_sw         vss      vdd           vdd pmos_lvt l=20n nfin=32  $ as Npd_sw
Npl_b1       pl_s1         pbias    pl_sw         vdd pmos_lvt l=40n nfin=64  $ 16 units halve the leg's share of DN mismatch
Npl_b2       pl_s2         pbias    pl_s1         vdd pmos_lvt l=40n nfin=64  $ as Npl_b1
Npl_b3       pl_s3         pbias    pl_s2         vdd pmos_lvt l=40n nfin=64  $ as Npl_b1
Npl_b4       pl_s4         pbias    pl_s3         vdd pmos_lvt l=40n nfin=64  $ as Npl_b1
Npl_t        nbias         pbias    pl_s4         vdd pmos_lvt l=20n nfin=256 $ as Npd_t
Nnd_sw       nd_sw         vdd      vss           vss nmos_lvt l=20n nfin=32  $ as Npd_sw
Nnd_b1       nd_s1         nbias    nd_sw         vss nmos_lvt l=40n nfin=64  $ 16 units, 2 to 1 to the pump sinks
Nnd_b2       nd_s2         nbias    nd_s1         vss nmos_lvt l=40n nfin=64  $ as Nnd_b1
Nnd_b3       nd_s3         nbias    nd_s2         vss nmos_lvt l=40n nfin=64  $ as Nnd_b1
Nnd_b4       nd_s4         nbias    nd_s3         vss nmos_lvt l=40n nfin=64  $ as Nnd_b1
Nnd_b5       nd_s5         nbias    nd_s4         vss nmos_lvt l=40n nfin=64  $ as Nnd_b1
Nnd_b6       nd_s6         nbias    nd_s5         vss nmos_lvt l=40n nfin=64  $ as Nnd_b1
Nnd_b7       nd_s7         nbias    nd_s6         vss nmos_lvt l=40n nfin=64  $ as Nnd_b1
Nnd_b8       nd_s8         nbias    nd_s7         vss nmos_lvt l=40n nfin=64  $ as Nnd_b1
Nnd_t        nbias         nbias    nd_s8         vss nmos_lvt l=20n nfin=256 $ wide top of the unit, diode drain

* pump 1 into the loop capacitor
Nup1a_sw     up1a_sw       vss      vdd           vdd pmos_lvt l=20n nfin=14  $ 7 units always on, switch kept for the ratio
Nup1a_b1     up1a_s1       pbias    up1a_sw       vdd pmos_lvt l=40n nfin=28  $ 3.29 uA a unit, 16 fins of area
Nup1a_b2     up1a_s2       pbias    up1a_s1       vdd pmos_lvt l=40n nfin=28  $ four in series for area at low density
Nup1a_b3     up1a_s3       pbias    up1a_s2       vdd pmos_lvt l=40n nfin=28  $ as Nup1a_b2
Nup1a_b4     up1a_s4       pbias    up1a_s3       vdd pmos_lvt l=40n nfin=28  $ as Nup1a_b2
Nup1a_t      up1_drain     pbias    up1a_s4       vdd pmos_lvt l=20n nfin=112 $ wide top keeps the stack's drop low
Nup1s0_sw    up1s0_sw      sel0b    vdd           vdd pmos_lvt l=20n nfin=2   $ unit switched by sel0, at the supply end
Nup1s0_b1    up1s0_s1      pbias    up1s0_sw      vdd pmos_lvt l=40n nfin=4   $ one unit
Nup1s0_b2    up1s0_s2      pbias    up1s0_s1      vdd pmos_lvt l=40n nfin=4   $ as Nup1a_b2
Nup1s0_b3    up1s0_s3      pbias    up1s0_s2      vdd pmos_lvt l=40n nfin=4   $ as Nup1a_b2
Nup1s0_b4    up1s0_s4      pbias    up1s0_s3      vdd pmos_lvt l=40n nfin=4   $ as Nup1a_b2
Nup1s0_t     up1_drain     pbias    up1s0_s4      vdd pmos_lvt l=20n nfin=16  $ as Nup1a_t
Nup1s1_sw    up1s1_sw      sel1b    vdd           vdd pmos_lvt l=20n nfin=2   $ unit switched by sel1
Nup1s1_b1    up1s1_s1      pbias    up1s1_sw      vdd pmos_lvt l=40n nfin=4   $ as Nup1s0_b1
Nup1s1_b2    up1s1_s2      pbias    up1s1_s1      vdd pmos_lvt l=40n nfin=4   $ as Nup1a_b2
Nup1s1_b3    up1s1_s3      pbias    up1s1_s2      vdd pmos_lvt l=40n nfin=4   $ as Nup1a_b2
Nup1s1_b4    up1s1_s4      pbias    up1s1_s3      vdd pmos_lvt l=40n nfin=4   $ as Nup1a_b2
Nup1s1_t     up1_drain     pbias    up1s1_s4      vdd pmos_lvt l=20n nfin=16  $ as Nup1a_t
Ndn1a_sw     dn1a_sw       vdd      vss           vss nmos_lvt l=20n nfin=14  $ as Nup1a_sw
Ndn1a_b1     dn1a_s1       nbias    dn1a_sw       vss nmos_lvt l=40n nfin=28  $ 3.29 uA a unit, 32 fins of area
Ndn1a_b2     dn1a_s2       nbias    dn1a_s1       vss nmos_lvt l=40n nfin=28  $ eight in series, the nmos sets the mismatch
Ndn1a_b3     dn1a_s3       nbias    dn1a_s2       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn1a_b4     dn1a_s4       nbias    dn1a_s3       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn1a_b5     dn1a_s5       nbias    dn1a_s4       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn1a_b6     dn1a_s6       nbias    dn1a_s5       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn1a_b7     dn1a_s7       nbias    dn1a_s6       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn1a_b8     dn1a_s8       nbias    dn1a_s7       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn1a_t      dn1_drain     nbias    dn1a_s8       vss nmos_lvt l=20n nfin=112 $ as Nup1a_t
Ndn1s0_sw    dn1s0_sw      sel0     vss           vss nmos_lvt l=20n nfin=2   $ as Nup1s0_sw
Ndn1s0_b1    dn1s0_s1      nbias    dn1s0_sw      vss nmos_lvt l=40n nfin=4   $ one unit
Ndn1s0_b2    dn1s0_s2      nbias    dn1s0_s1      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s0_b3    dn1s0_s3      nbias    dn1s0_s2      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s0_b4    dn1s0_s4      nbias    dn1s0_s3      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s0_b5    dn1s0_s5      nbias    dn1s0_s4      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s0_b6    dn1s0_s6      nbias    dn1s0_s5      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s0_b7    dn1s0_s7      nbias    dn1s0_s6      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s0_b8    dn1s0_s8      nbias    dn1s0_s7      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s0_t     dn1_drain     nbias    dn1s0_s8      vss nmos_lvt l=20n nfin=16  $ as Ndn1a_t
Ndn1s1_sw    dn1s1_sw      sel1     vss           vss nmos_lvt l=20n nfin=2   $ as Nup1s1_sw
Ndn1s1_b1    dn1s1_s1      nbias    dn1s1_sw      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b1
Ndn1s1_b2    dn1s1_s2      nbias    dn1s1_s1      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s1_b3    dn1s1_s3      nbias    dn1s1_s2      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s1_b4    dn1s1_s4      nbias    dn1s1_s3      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s1_b5    dn1s1_s5      nbias    dn1s1_s4      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s1_b6    dn1s1_s6      nbias    dn1s1_s5      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s1_b7    dn1s1_s7      nbias    dn1s1_s6      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s1_b8    dn1s1_s8      nbias    dn1s1_s7      vss nmos_lvt l=40n nfin=4   $ as Ndn1a_b2
Ndn1s1_t     dn1_drain     nbias    dn1s1_s8      vss nmos_lvt l=20n nfin=16  $ as Ndn1a_t
Nup1_out     vctrl         upb      up1_drain     vdd pmos_lvt l=20n nfin=8   $ steering switch, 8 fins for a low drop at the window edges
Nup1_dummy   dummy         up       up1_drain     vdd pmos_lvt l=20n nfin=8   $ matches Nup1_out
Ndn1_out     vctrl         dn       dn1_drain     vss nmos_lvt l=20n nfin=8   $ steering switch, same size as the pmos one
Ndn1_dummy   dummy         dnb      dn1_drain     vss nmos_lvt l=20n nfin=8   $ matches Ndn1_out

* pump 2 into vbp, steered into the same dummy
Nup2a_sw     up2a_sw       vss      vdd           vdd pmos_lvt l=20n nfin=14  $ as Nup1a_sw
Nup2a_b1     up2a_s1       pbias    up2a_sw       vdd pmos_lvt l=40n nfin=28  $ as Nup1a_b1
Nup2a_b2     up2a_s2       pbias    up2a_s1       vdd pmos_lvt l=40n nfin=28  $ as Nup1a_b2
Nup2a_b3     up2a_s3       pbias    up2a_s2       vdd pmos_lvt l=40n nfin=28  $ as Nup1a_b2
Nup2a_b4     up2a_s4       pbias    up2a_s3       vdd pmos_lvt l=40n nfin=28  $ as Nup1a_b2
Nup2a_t      up2_drain     pbias    up2a_s4       vdd pmos_lvt l=20n nfin=112 $ as Nup1a_t
Nup2s0_sw    up2s0_sw      sel0b    vdd           vdd pmos_lvt l=20n nfin=2   $ as Nup1s0_sw
Nup2s0_b1    up2s0_s1      pbias    up2s0_sw      vdd pmos_lvt l=40n nfin=4   $ as Nup1s0_b1
Nup2s0_b2    up2s0_s2      pbias    up2s0_s1      vdd pmos_lvt l=40n nfin=4   $ as Nup1s0_b2
Nup2s0_b3    up2s0_s3      pbias    up2s0_s2      vdd pmos_lvt l=40n nfin=4   $ as Nup1s0_b2
Nup2s0_b4    up2s0_s4      pbias    up2s0_s3      vdd pmos_lvt l=40n nfin=4   $ as Nup1s0_b2
Nup2s0_t     up2_drain     pbias    up2s0_s4      vdd pmos_lvt l=20n nfin=16  $ as Nup1s0_t
Nup2s1_sw    up2s1_sw      sel1b    vdd           vdd pmos_lvt l=20n nfin=2   $ as Nup1s1_sw
Nup2s1_b1    up2s1_s1      pbias    up2s1_sw      vdd pmos_lvt l=40n nfin=4   $ as Nup1s1_b1
Nup2s1_b2    up2s1_s2      pbias    up2s1_s1      vdd pmos_lvt l=40n nfin=4   $ as Nup1s1_b2
Nup2s1_b3    up2s1_s3      pbias    up2s1_s2      vdd pmos_lvt l=40n nfin=4   $ as Nup1s1_b2
Nup2s1_b4    up2s1_s4      pbias    up2s1_s3      vdd pmos_lvt l=40n nfin=4   $ as Nup1s1_b2
Nup2s1_t     up2_drain     pbias    up2s1_s4      vdd pmos_lvt l=20n nfin=16  $ as Nup1s1_t
Ndn2a_sw     dn2a_sw       vdd      vss           vss nmos_lvt l=20n nfin=14  $ as Ndn1a_sw
Ndn2a_b1     dn2a_s1       nbias    dn2a_sw       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b1
Ndn2a_b2     dn2a_s2       nbias    dn2a_s1       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn2a_b3     dn2a_s3       nbias    dn2a_s2       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn2a_b4     dn2a_s4       nbias    dn2a_s3       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn2a_b5     dn2a_s5       nbias    dn2a_s4       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn2a_b6     dn2a_s6       nbias    dn2a_s5       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn2a_b7     dn2a_s7       nbias    dn2a_s6       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn2a_b8     dn2a_s8       nbias    dn2a_s7       vss nmos_lvt l=40n nfin=28  $ as Ndn1a_b2
Ndn2a_t      dn2_drain     nbias    dn2a_s8       vss nmos_lvt l=20n nfin=112 $ as Ndn1a_t
Ndn2s0_sw    dn2s0_sw      sel0     vss           vss nmos_lvt l=20n nfin=2   $ as Ndn1s0_sw
Ndn2s0_b1    dn2s0_s1      nbias    dn2s0_sw      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b1
Ndn2s0_b2    dn2s0_s2      nbias    dn2s0_s1      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b2
Ndn2s0_b3    dn2s0_s3      nbias    dn2s0_s2      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b2
Ndn2s0_b4    dn2s0_s4      nbias    dn2s0_s3      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b2
Ndn2s0_b5    dn2s0_s5      nbias    dn2s0_s4      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b2
Ndn2s0_b6    dn2s0_s6      nbias    dn2s0_s5      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b2
Ndn2s0_b7    dn2s0_s7      nbias    dn2s0_s6      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b2
Ndn2s0_b8    dn2s0_s8      nbias    dn2s0_s7      vss nmos_lvt l=40n nfin=4   $ as Ndn1s0_b2
Ndn2s0_t     dn2_drain     nbias    dn2s0_s8      vss nmos_lvt l=20n nfin=16  $ as Ndn1s0_t
Ndn2s1_sw    dn2s1_sw      sel1     vss           vss nmos_lvt l=20n nfin=2   $ as Ndn1s1_sw
Ndn2s1_b1    dn2s1_s1      nbias    dn2s1_sw      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b1
Ndn2s1_b2    dn2s1_s2      nbias    dn2s1_s1      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b2
Ndn2s1_b3    dn2s1_s3      nbias    dn2s1_s2      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b2
Ndn2s1_b4    dn2s1_s4      nbias    dn2s1_s3      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b2
Ndn2s1_b5    dn2s1_s5      nbias    dn2s1_s4      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b2
Ndn2s1_b6    dn2s1_s6      nbias    dn2s1_s5      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b2
Ndn2s1_b7    dn2s1_s7      nbias    dn2s1_s6      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b2
Ndn2s1_b8    dn2s1_s8      nbias    dn2s1_s7      vss nmos_lvt l=40n nfin=4   $ as Ndn1s1_b2
Ndn2s1_t     dn2_drain     nbias    dn2s1_s8      vss nmos_lvt l=20n nfin=16  $ as Ndn1s1_t
Nup2_out     vbp           upb      up2_drain     vdd pmos_lvt l=20n nfin=8   $ as Nup1_out
Nup2_dummy   dummy         up       up2_drain     vdd pmos_lvt l=20n nfin=8   $ as Nup1_dummy
Ndn2_out     vbp           dn       dn2_drain     vss nmos_lvt l=20n nfin=8   $ as Ndn1_out
Ndn2_dummy   dummy         dnb      dn2_drain     vss nmos_lvt l=20n nfin=8   $ as Ndn1_dummy

* dummy follower
* The dummy node is held at vctrl so that the steered drains do not move when
* the switches change over. Two mirrored halves cover the whole window, the
* nmos half above about 0.35 V and the pmos half below it. While both pumps
* idle, their UP and DN difference flows into the follower. At ss (4 % of
* 2 x 27 uA) a follower of a quarter of this size sat 16 mV above vctrl,
* which each drain's capacitance carried into vctrl every cycle, 4 to 5 ps
* of static phase error. Each of its four branches now carries about 22 uA
* at tt, and every device is a stack of four for a sixteenth of the mismatch
* variance.
Nfollow_nin1 follow_nin_s1 vctrl    vss           vss nmos_lvt l=40n nfin=16  $ four in series, a quarter of the current of 16 fins
Nfollow_nin2 follow_nin_s2 vctrl    follow_nin_s1 vss nmos_lvt l=40n nfin=16  $ as Nfollow_nin1
Nfollow_nin3 follow_nin_s3 vctrl    follow_nin_s2 vss nmos_lvt l=40n nfin=16  $ as Nfollow_nin1
Nfollow_nin4 follow_n      vctrl    follow_nin_s3 vss nmos_lvt l=40n nfin=16  $ as Nfollow_nin1
Nfollow_np1  follow_np_s1  follow_n vdd           vdd pmos_lvt l=40n nfin=128 $ strong diode keeps Nfollow_nin saturated
Nfollow_np2  follow_np_s2  follow_n follow_np_s1  vdd pmos_lvt l=40n nfin=128 $ as Nfollow_np1
Nfollow_np3  follow_np_s3  follow_n follow_np_s2  vdd pmos_lvt l=40n nfin=128 $ as Nfollow_np1
Nfollow_np4  follow_n      follow_n follow_np_s3  vdd pmos_lvt l=40n nfin=128 $ as Nfollow_np1
Nfollow_npm1 follow_npm_s1 follow_n vdd           vdd pmos_lvt l=40n nfin=128 $ matches Nfollow_np
Nfollow_npm2 follow_npm_s2 follow_n follow_npm_s1 vdd pmos_lvt l=40n nfin=128 $ as Nfollow_npm1
Nfollow_npm3 follow_npm_s3 follow_n follow_npm_s2 vdd pmos_lvt l=40n nfin=128 $ as Nfollow_npm1
Nfollow_npm4 dummy         follow_n follow_npm_s3 vdd pmos_lvt l=40n nfin=128 $ as Nfollow_npm1
Nfollow_nd1  follow_nd_s1  dummy    vss           vss nmos_lvt l=40n nfin=16  $ matches Nfollow_nin
Nfollow_nd2  follow_nd_s2  dummy    follow_nd_s1  vss nmos_lvt l=40n nfin=16  $ as Nfollow_nd1
Nfollow_nd3  follow_nd_s3  dummy    follow_nd_s2  vss nmos_lvt l=40n nfin=16  $ as Nfollow_nd1
Nfollow_nd4  dummy         dummy    follow_nd_s3  vss nmos_lvt l=40n nfin=16  $ as Nfollow_nd1
Nfollow_pin1 follow_pin_s1 vctrl    vdd           vdd pmos_lvt l=40n nfin=48  $ pmos is weaker, three times the fins balance the nmos half
Nfollow_pin2 follow_pin_s2 vctrl    follow_pin_s1 vdd pmos_lvt l=40n nfin=48  $ as Nfollow_pin1
Nfollow_pin3 follow_pin_s3 vctrl    follow_pin_s2 vdd pmos_lvt l=40n nfin=48  $ as Nfollow_pin1
Nfollow_pin4 follow_p      vctrl    follow_pin_s3 vdd pmos_lvt l=40n nfin=48  $ as Nfollow_pin1
Nfollow_pn1  follow_pn_s1  follow_p vss           vss nmos_lvt l=40n nfin=96  $ strong diode keeps Nfollow_pin saturated
Nfollow_pn2  follow_pn_s2  follow_p follow_pn_s1  vss nmos_lvt l=40n nfin=96  $ as Nfollow_pn1
Nfollow_pn3  follow_pn_s3  follow_p follow_pn_s2  vss nmos_lvt l=40n nfin=96  $ as Nfollow_pn1
Nfollow_pn4  follow_p      follow_p follow_pn_s3  vss nmos_lvt l=40n nfin=96  $ as Nfollow_pn1
Nfollow_pnm1 follow_pnm_s1 follow_p vss           vss nmos_lvt l=40n nfin=96  $ matches Nfollow_pn
Nfollow_pnm2 follow_pnm_s2 follow_p follow_pnm_s1 vss nmos_lvt l=40n nfin=96  $ as Nfollow_pnm1
Nfollow_pnm3 follow_pnm_s3 follow_p follow_pnm_s2 vss nmos_lvt l=40n nfin=96  $ as Nfollow_pnm1
Nfollow_pnm4 dummy         follow_p follow_pnm_s3 vss nmos_lvt l=40n nfin=96  $ as Nfollow_pnm1
Nfollow_pd1  follow_pd_s1  dummy    vdd           vdd pmos_lvt l=40n nfin=48  $ matches Nfollow_pin
Nfollow_pd2  follow_pd_s2  dummy    follow_pd_s1  vdd pmos_lvt l=40n nfin=48  $ as Nfollow_pd1
Nfollow_pd3  follow_pd_s3  dummy    follow_pd_s2  vdd pmos_lvt l=40n nfin=48  $ as Nfollow_pd1
Nfollow_pd4  dummy         dummy    follow_pd_s3  vdd pmos_lvt l=40n nfin=48  $ as Nfollow_pd1

* bias line bypass
* Switching kicks the bias lines through the large source gates, and an
* undamped kick of 10 mV moves the pulse current by about 10 %.
Cpbias pbias vdd {100f*cap_scale}
Cnbias nbias vss {100f*cap_scale}

* dummy node reservoir
* The sink changes over one gate before the source does, and without a
* reservoir the dummy node moves by 40 mV, which the source drain then dumps
* into vctrl as its switch closes.
Cdummy dummy vss {100f*cap_scale}

* wire loads
Cw1    sel0b      vss  {cw}
Cw2    sel1b      vss  {cw}
Cw3    pd_sw      vss  {cw}
Cw4    pd_s1      vss  {cw}
Cw5    pd_s2      vss  {cw}
Cw6    pd_s3      vss  {cw}
Cw7    pd_s4      vss  {cw}
Cw8    pl_sw      vss  {cw}
Cw9    pl_s1      vss  {cw}
Cw10   pl_s2      vss  {cw}
Cw11   pl_s3      vss  {cw}
Cw12   pl_s4      vss  {cw}
Cw13   nd_sw      vss  {cw}
Cw14   nd_s1      vss  {cw}
Cw15   nd_s2      vss  {cw}
Cw16   nd_s3      vss  {cw}
Cw17   nd_s4      vss  {cw}
Cw18   nd_s5      vss  {cw}
Cw19   nd_s6      vss  {cw}
Cw20   nd_s7      vss  {cw}
Cw21   nd_s8      vss  {cw}
Cw22   pbias      vss  {cw}
Cw23   nbias      vss  {cw}
Cw24   up1a_sw    vss  {cw}
Cw25   up1a_s1    vss  {cw}
Cw26   up1a_s2    vss  {cw}
Cw27   up1a_s3    vss  {cw}
Cw28   up1a_s4    vss  {cw}
Cw29   up1s0_sw   vss  {cw}
Cw30   up1s0_s1   vss  {cw}
Cw31   up1s0_s2   vss  {cw}
Cw32   up1s0_s3   vss  {cw}
Cw33   up1s0_s4   vss  {cw}
Cw34   up1s1_sw   vss  {cw}
Cw35   up1s1_s1   vss  {cw}
Cw36   up1s1_s2   vss  {cw}
Cw37   up1s1_s3   vss  {cw}
Cw38   up1s1_s4   vss  {cw}
Cw39   dn1a_sw    vss  {cw}
Cw40   dn1a_s1    vss  {cw}
Cw41   dn1a_s2    vss  {cw}
Cw42   dn1a_s3    vss  {cw}
Cw43   dn1a_s4    vss  {cw}
Cw44   dn1a_s5    vss  {cw}
Cw45   dn1a_s6    vss  {cw}
Cw46   dn1a_s7    vss  {cw}
Cw47   dn1a_s8    vss  {cw}
Cw48   dn1s0_sw   vss  {cw}
Cw49   dn1s0_s1   vss  {cw}
Cw50   dn1s0_s2   vss  {cw}
Cw51   dn1s0_s3   vss  {cw}
Cw52   dn1s0_s4   vss  {cw}
Cw53   dn1s0_s5   vss  {cw}
Cw54   dn1s0_s6   vss  {cw}
Cw55   dn1s0_s7   vss  {cw}
Cw56   dn1s0_s8   vss  {cw}
Cw57   dn1s1_sw   vss  {cw}
Cw58   dn1s1_s1   vss  {cw}
Cw59   dn1s1_s2   vss  {cw}
Cw60   dn1s1_s3   vss  {cw}
Cw61   dn1s1_s4   vss  {cw}
Cw62   dn1s1_s5   vss  {cw}
Cw63   dn1s1_s6   vss  {cw}
Cw64   dn1s1_s7   vss  {cw}
Cw65   dn1s1_s8   vss  {cw}
Cw66   up1_drain  vss  {cw}
Cw67   dn1_drain  vss  {cw}
Cw68   up2a_sw    vss  {cw}
Cw69   up2a_s1    vss  {cw}
Cw70   up2a_s2    vss  {cw}
Cw71   up2a_s3    vss  {cw}
Cw72   up2a_s4    vss  {cw}
Cw73   up2s0_sw   vss  {cw}
Cw74   up2s0_s1   vss  {cw}
Cw75   up2s0_s2   vss  {cw}
Cw76   up2s0_s3   vss  {cw}
Cw77   up2s0_s4   vss  {cw}
Cw78   up2s1_sw   vss  {cw}
Cw79   up2s1_s1   vss  {cw}
Cw80   up2s1_s2   vss  {cw}
Cw81   up2s1_s3   vss  {cw}
Cw82   up2s1_s4   vss  {cw}
Cw83   dn2a_sw    vss  {cw}
Cw84   dn2a_s1    vss  {cw}
Cw85   dn2a_s2    vss  {cw}
Cw86   dn2a_s3    vss  {cw}
Cw87   dn2a_s4    vss  {cw}
Cw88   dn2a_s5    vss  {cw}
Cw89   dn2a_s6    vss  {cw}
Cw90   dn2a_s7    vss  {cw}
Cw91   dn2a_s8    vss  {cw}
Cw92   dn2s0_sw   vss  {cw}
Cw93   dn2s0_s1   vss  {cw}
Cw94   dn2s0_s2   vss  {cw}
Cw95   dn2s0_s3   vss  {cw}
Cw96   dn2s0_s4   vss  {cw}
Cw97   dn2s0_s5   vss  {cw}
Cw98   dn2s0_s6   vss  {cw}
Cw99   dn2s0_s7   vss  {cw}
Cw100  dn2s0_s8   vss  {cw}
Cw101  dn2s1_sw   vss  {cw}
Cw102  dn2s1_s1   vss  {cw}
Cw103  dn2s1_s2   vss  {cw}
Cw104  dn2s1_s3   vss  {cw}
Cw105  dn2s1_s4   vss  {cw}
Cw106  dn2s1_s5   vss  {cw}
Cw107  dn2s1_s6   vss  {cw}
Cw108  dn2s1_s7   vss  {cw}
Cw109  dn2s1_s8   vss  {cw}
Cw110  up2_drain  vss  {cw}
Cw111  dn2_drain  vss  {cw}
Cw112  follow_nin_s1 vss  {cw}
Cw113  follow_nin_s2 vss  {cw}
Cw114  follow_nin_s3 vss  {cw}
Cw115  follow_np_s1 vss  {cw}
Cw116  follow_np_s2 vss  {cw}
Cw117  follow_np_s3 vss  {cw}
Cw118  follow_npm_s1 vss  {cw}
Cw119  follow_npm_s2 vss  {cw}
Cw120  follow_npm_s3 vss  {cw}
Cw121  follow_nd_s1 vss  {cw}
Cw122  follow_nd_s2 vss  {cw}
Cw123  follow_nd_s3 vss  {cw}
Cw124  follow_pin_s1 vss  {cw}
Cw125  follow_pin_s2 vss  {cw}
Cw126  follow_pin_s3 vss  {cw}
Cw127  follow_pn_s1 vss  {cw}
Cw128  follow_pn_s2 vss  {cw}
Cw129  follow_pn_s3 vss  {cw}
Cw130  follow_pnm_s1 vss  {cw}
Cw131  follow_pnm_s2 vss  {cw}
Cw132  follow_pnm_s3 vss  {cw}
Cw133  follow_pd_s1 vss  {cw}
Cw134  follow_pd_s2 vss  {cw}
Cw135  follow_pd_s3 vss  {cw}
Cw136  dummy      vss  {cw}
Cw137  follow_n   vss  {cw}
Cw138  follow_p   vss  {cw}
Cw139  vctrl      vss  {cw}
Cw140  vbp        vss  {cw}
Cw141  ref_p1s    vss  {cw}
Cw142  ref_p2s    vss  {cw}
Cw143  ref_pg     vss  {cw}
Cw144  ref_ng     vss  {cw}
Cw145  ref_src    vss  {cw}
Cw146  ref_st     vss  {cw}
Cw147  ref_su1    vss  {cw}
Cw148  ref_su2    vss  {cw}
Cw149  ref_su3    vss  {cw}
.ends cp
