* =============================================================================
* cp.sp  Dual steered charge pumps biased from the tail
* =============================================================================
.subckt cp up upb dn dnb vbn vctrl vbp vdd vss

* The current sources are self-cascode pairs (short wide top, long narrow
* bottom, one gate). They need no cascode bias, so UP and DN stay matched from
* 0.2 V to vdd - 0.2 V within the headroom of a 0.7 V supply.

* reference from the tail bias
Nref         pbias      vbn       vss        vss nmos_lvt l=40n  nfin=2   $ 1/8 of the 16-fin cell tail, same length so it tracks

* pmos reference diode
Npdiode_top  pbias      pbias     pbias_mid  vdd pmos_lvt l=20n  nfin=112 $ 1.4 times the pump source, about 20 uA from 28 uA
Npdiode_bot  pbias_mid  pbias     vdd        vdd pmos_lvt l=40n  nfin=28  $ same ratio, 28 fins keep the density low for headroom

* nmos reference diode
Nleg_top     nbias      pbias     leg_mid    vdd pmos_lvt l=20n  nfin=80  $ copy of the pump source
Nleg_bot     leg_mid    pbias     vdd        vdd pmos_lvt l=40n  nfin=20  $ copy of the pump source
Nndiode_top  nbias      nbias     nbias_mid  vss nmos_lvt l=20n  nfin=64  $ copy of the pump sink
Nndiode_bot  nbias_mid  nbias     vss        vss nmos_lvt l=40n  nfin=16  $ copy of the pump sink

* pump 1 into the loop capacitor
Nup1_bot     up1_mid    pbias     vdd        vdd pmos_lvt l=40n  nfin=20  $ 20 uA, 20 fins for matching
Nup1_top     up1_drain  pbias     up1_mid    vdd pmos_lvt l=20n  nfin=80  $ four times the bottom, holds it in triode
Nup1_out     vctrl      upb       up1_drain  vdd pmos_lvt l=20n  nfin=8   $ steering switch, 8 fins for a low drop at the window edges
Nup1_dummy   dummy      up        up1_drain  vdd pmos_lvt l=20n  nfin=8   $ matches Nup1_out
Ndn1_out     vctrl      dn        dn1_drain  vss nmos_lvt l=20n  nfin=8   $ steering switch, same size as the pmos one
Ndn1_dummy   dummy      dnb       dn1_drain  vss nmos_lvt l=20n  nfin=8   $ matches Ndn1_out
Ndn1_top     dn1_drain  nbias     dn1_mid    vss nmos_lvt l=20n  nfin=64  $ four times the bottom
Ndn1_bot     dn1_mid    nbias     vss        vss nmos_lvt l=40n  nfin=16  $ 20 uA at the density of the nmos diode

* dummy follower
* The dummy node is held at vctrl so that the steered drains do not move when
* the switches change over. Two mirrored halves cover the whole window, the
* nmos half above about 0.35 V and the pmos half below it.
Nfollow_nin  follow_n   vctrl     vss        vss nmos_lvt l=40n  nfin=1   $ one fin limits the current at vctrl 0.5 V
Nfollow_np   follow_n   follow_n  vdd        vdd pmos_lvt l=40n  nfin=8   $ strong diode keeps Nfollow_nin saturated
Nfollow_npm  dummy      follow_n  vdd        vdd pmos_lvt l=40n  nfin=8   $ matches Nfollow_np
Nfollow_nd   dummy      dummy     vss        vss nmos_lvt l=40n  nfin=1   $ matches Nfollow_nin
Nfollow_pin  follow_p   vctrl     vdd        vdd pmos_lvt l=40n  nfin=3   $ pmos is weaker, three fins balance the nmos half
Nfollow_pn   follow_p   follow_p  vss        vss nmos_lvt l=40n  nfin=6   $ strong diode keeps Nfollow_pin saturated
Nfollow_pnm  dummy      follow_p  vss        vss nmos_lvt l=40n  nfin=6   $ matches Nfollow_pn
Nfollow_pd   dummy      dummy     vdd        vdd pmos_lvt l=40n  nfin=3   $ matches Nfollow_pin

* pump 2 into vbp, steered into the same dummy
* Ndn2 is a single device to stay within the device budget. Pump 2 feeds a
* resistive node, so its mismatch shifts vbp slightly and adds no phase offset.
Nup2_bot     up2_mid    pbias     vdd        vdd pmos_lvt l=40n  nfin=20  $ as Nup1_bot, I2 = I1
Nup2_top     up2_drain  pbias     up2_mid    vdd pmos_lvt l=20n  nfin=84  $ 84 fins trim I2 to the plain Ndn2 over the corners
Nup2_out     vbp        upb       up2_drain  vdd pmos_lvt l=20n  nfin=8   $ as Nup1_out
Nup2_dummy   dummy      up        up2_drain  vdd pmos_lvt l=20n  nfin=8   $ as Nup1_dummy
Ndn2_out     vbp        dn        dn2_drain  vss nmos_lvt l=20n  nfin=8   $ as Ndn1_out
Ndn2_dummy   dummy      dnb       dn2_drain  vss nmos_lvt l=20n  nfin=8   $ as Ndn1_dummy
Ndn2         dn2_drain  nbias     vss        vss nmos_lvt l=40n  nfin=13  $ single device, 13 fins give I1 at mid window

* bias line bypass
* Switching kicks the bias lines through the large source gates, and an
* undamped kick of 10 mV moves the pulse current by about 10 %.
Cpbias       pbias      vdd       {100f*cap_scale}
Cnbias       nbias      vss       {100f*cap_scale}

* wire loads
Cw1          pbias      vss       {cw}
Cw2          pbias_mid  vss       {cw}
Cw3          nbias      vss       {cw}
Cw4          nbias_mid  vss       {cw}
Cw5          leg_mid    vss       {cw}
Cw6          up1_mid    vss       {cw}
Cw7          up1_drain  vss       {cw}
Cw8          dn1_drain  vss       {cw}
Cw9          dn1_mid    vss       {cw}
Cw10         dummy      vss       {cw}
Cw11         follow_n   vss       {cw}
Cw12         follow_p   vss       {cw}
Cw13         up2_mid    vss       {cw}
Cw14         up2_drain  vss       {cw}
Cw15         dn2_drain  vss       {cw}
Cw16         vctrl      vss       {cw}
Cw17         vbp        vss       {cw}
.ends cp
