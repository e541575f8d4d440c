* =============================================================================
* bias.sp  Replica bias, vbp drive, band switches and hold preset
* =============================================================================
.subckt bias vctrl vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 band0 band1 band2 hold vdd vss

* window centre
Rm1   vdd   vmid  {50k*res_scale}               $ only gates hang on vmid, half of 100k for half the noise power
Rm2   vmid  vss   {50k*res_scale}               $ as Rm1
Cm    vmid  vss   {4p*cap_scale}                $ divider noise rolled off above 1.6 MHz, 100 ns settling kept

* replica cell, one input fully on, tuned gate on its own low output
Xrep  vdd vss rh rl rcs rl vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 vdd vss cell

* replica amplifier
* Two degenerated pairs compare the replica level with vctrl and with vmid, so
* the level settles between them and vbp spans half the vctrl window.
Nta   ta    vbn   vss   vss nmos_lvt l=40n nfin=48  $ 120 uA a pair, half the noise power of 60 uA at vbp and vbn
Ntb   tb    vbn   vss   vss nmos_lvt l=40n nfin=48  $ as Nta
Na1   am    rl    sa1   vss nmos_lvt l=40n nfin=64  $ long and wide for flicker
Na2   vbn   vctrl sa2   vss nmos_lvt l=40n nfin=64  $ as Na1
Nb1   am    rl    sb1   vss nmos_lvt l=40n nfin=64  $ as Na1
Nb2   vbn   vmid  sb2   vss nmos_lvt l=40n nfin=64  $ as Na1
Rsa1  sa1   ta    {0.625k*res_scale}            $ keeps the pair linear over the window at twice the current
Rsa2  sa2   ta    {0.625k*res_scale}            $ as Rsa1
Rsb1  sb1   tb    {0.95k*res_scale}             $ weights vmid below vctrl
Rsb2  sb2   tb    {0.95k*res_scale}             $ as Rsb1
Nam   am    am    vdd   vdd pmos_lvt l=40n nfin=12  $ strong inversion, least noise current per uA
Nao   vbn   am    vdd   vdd pmos_lvt l=40n nfin=12  $ as Nam

* minimum-current clamp
Ncl   vdd   vbp   vbn   vss nmos_lvt l=40n nfin=2   $ off in the window, pulls vbn up when the tails starve

* vbp drive
* The replica level drives vbp through the zero resistor, so vbp tracks it in
* every band. Pump 2 current develops its step across Rz.
Rz    rl    vbp   {4k*res_scale}                $ zero resistor, the replica output adds little below 100 MHz

* fixed load bias
* vbf sits at vss on purpose. The fixed shares then run in triode, and their
* current falls with temperature while the diode current rises.
Nvf   vbf   vdd   vss   vss nmos_lvt l=20n nfin=2   $ static node, leakage only

* band switches
Nbp0  bf0   band0 vdd   vdd pmos_lvt l=20n nfin=2   $ static lines, 2 fins settle in under 1 ns
Nbz0  bf0   band0 vbf   vss nmos_lvt l=20n nfin=2   $ as Nbp0
Nsn0  bn0   band0 vbn   vss nmos_lvt l=20n nfin=2   $ transmission gate passes vbn with no drop
Nsp0  bn0   bf0   vbn   vdd pmos_lvt l=20n nfin=2   $ as Nsn0
Nso0  bn0   bf0   vss   vss nmos_lvt l=20n nfin=1   $ holds the unused tail units off
Nbp1  bf1   band1 vdd   vdd pmos_lvt l=20n nfin=2   $ as Nbp0
Nbz1  bf1   band1 vbf   vss nmos_lvt l=20n nfin=2   $ as Nbp0
Nsn1  bn1   band1 vbn   vss nmos_lvt l=20n nfin=2   $ as Nsn0
Nsp1  bn1   bf1   vbn   vdd pmos_lvt l=20n nfin=2   $ as Nsn0
Nso1  bn1   bf1   vss   vss nmos_lvt l=20n nfin=1   $ as Nso0
Nbp2  bf2   band2 vdd   vdd pmos_lvt l=20n nfin=2   $ as Nbp0
Nbz2  bf2   band2 vbf   vss nmos_lvt l=20n nfin=2   $ as Nbp0
Nsn2  bn2   band2 vbn   vss nmos_lvt l=20n nfin=2   $ as Nsn0
Nsp2  bn2   bf2   vbn   vdd pmos_lvt l=20n nfin=2   $ as Nsn0
Nso2  bn2   bf2   vss   vss nmos_lvt l=20n nfin=1   $ as Nso0

* hold preset at vdd/2
* The switches are long and sized so their off currents cancel at 125 C, to
* keep the leakage into vctrl near 1 nA. Rhb is larger to balance the NMOS
* switch's lower on-resistance.
Nhp   holdb hold  vdd   vdd pmos_lvt l=20n nfin=2   $ drives two switch gates
Nhn   holdb hold  vss   vss nmos_lvt l=20n nfin=2   $ as Nhp
Nht   ptop  holdb vdd   vdd pmos_lvt l=40n nfin=16  $ 16 to 40 fins matches the off currents
Rht   ptop  vctrl {1.5k*res_scale}              $ preset settles in about 150 ns on 30 pF
Rhb   vctrl pbot  {2.0k*res_scale}              $ Rht plus the on-resistance difference
Nhb   pbot  hold  vss   vss nmos_lvt l=40n nfin=40  $ as Nht

* wire loads
Cw1   vbp   vss {cw}
Cw2   vbf   vss {cw}
Cw3   vbn   vss {cw}
Cw4   bf0   vss {cw}
Cw5   bf1   vss {cw}
Cw6   bf2   vss {cw}
Cw7   bn0   vss {cw}
Cw8   bn1   vss {cw}
Cw9   bn2   vss {cw}
Cw10  vmid  vss {cw}
Cw11  rh    vss {cw}
Cw12  rl    vss {cw}
Cw13  rcs   vss {cw}
Cw14  ta    vss {cw}
Cw15  tb    vss {cw}
Cw16  sa1   vss {cw}
Cw17  sa2   vss {cw}
Cw18  sb1   vss {cw}
Cw19  sb2   vss {cw}
Cw20  am    vss {cw}
Cw21  holdb vss {cw}
Cw22  ptop  vss {cw}
Cw23  pbot  vss {cw}
.ends bias
