* =============================================================================
* pfd.sp  NAND-reset phase-frequency detector with lock window
* =============================================================================
.subckt pfd ref fb hold up upb dn dnb win vdd vss

* ref flip-flop, data tied high
Nrxp1 rxm  rst  vdd  vdd pmos_lvt l=20n nfin=2  $ blocks the precharge while reset is asserted
Nrxp2 rx   ref  rxm  vdd pmos_lvt l=20n nfin=2  $ arms rx while ref is low
Nrxn  rx   rst  vss  vss nmos_lvt l=20n nfin=2  $ clears rx on reset
Nryp  ry   rx   vdd  vdd pmos_lvt l=20n nfin=2  $ restores ry on reset
Nryn1 ry   ref  rym  vss nmos_lvt l=20n nfin=3  $ series pair sets the ref edge to up delay
Nryn2 rym  rx   vss  vss nmos_lvt l=20n nfin=3  $ as Nryn1
Nrqp  rq   ry   vdd  vdd pmos_lvt l=20n nfin=3  $ drives the reset gate, the window gate and the upb driver
Nrqn  rq   ry   vss  vss nmos_lvt l=20n nfin=2  $ as Nrqp

* fb flip-flop, data tied high
Nfxp1 fxm  rst  vdd  vdd pmos_lvt l=20n nfin=2  $ as Nrxp1
Nfxp2 fx   fb   fxm  vdd pmos_lvt l=20n nfin=2  $ as Nrxp2
Nfxn  fx   rst  vss  vss nmos_lvt l=20n nfin=2  $ as Nrxn
Nfyp  fy   fx   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nryp
Nfyn1 fy   fb   fym  vss nmos_lvt l=20n nfin=3  $ as Nryn1
Nfyn2 fym  fx   vss  vss nmos_lvt l=20n nfin=3  $ as Nryn1
Nfqp  fq   fy   vdd  vdd pmos_lvt l=20n nfin=3  $ as Nrqp
Nfqn  fq   fy   vss  vss nmos_lvt l=20n nfin=2  $ as Nrqp

* reset NAND with hold
Nrs1  rstb rq   rsm  vss nmos_lvt l=20n nfin=2  $ NAND of both flip-flop outputs
Nrs2  rsm  fq   vss  vss nmos_lvt l=20n nfin=2  $ as Nrs1
Nrs3  rstb hold vss  vss nmos_lvt l=20n nfin=1  $ hold forces reset, speed not needed
Nrs4  rsh  rq   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nrs1
Nrs5  rsh  fq   vdd  vdd pmos_lvt l=20n nfin=2  $ as Nrs1
Nrs6  rstb hold rsh  vdd pmos_lvt l=20n nfin=4  $ series with the NAND pull-up, twice the fins

* reset delay
Nd1p  rd1  rstb vdd  vdd pmos_lvt l=20n nfin=2  $ three small stages give about 50 ps of reset delay
Nd1n  rd1  rstb vss  vss nmos_lvt l=20n nfin=2  $ as Nd1p
Nd2p  rd2  rd1  vdd  vdd pmos_lvt l=20n nfin=1  $ as Nd1p
Nd2n  rd2  rd1  vss  vss nmos_lvt l=20n nfin=1  $ as Nd1p
Nd3p  rst  rd2  vdd  vdd pmos_lvt l=20n nfin=3  $ drives both flip-flops
Nd3n  rst  rd2  vss  vss nmos_lvt l=20n nfin=3  $ as Nd3p

* pump drivers
* Every output is one inverter from a flip-flop node, so up and dn come one
* gate ahead of upb and dnb. The inverters are skewed so that each pump's
* output switch closes before its dummy switch opens and opens after it
* closes again, which keeps the steered drains still through the one-gate lag.
Nupp  up   ry   vdd  vdd pmos_lvt l=20n nfin=8  $ fast rise closes the sink switch early
Nupn  up   ry   vss  vss nmos_lvt l=20n nfin=1  $ slow fall opens it late
Nubp  upb  rq   vdd  vdd pmos_lvt l=20n nfin=8  $ as Nupp, fast rise closes the sink dummy early
Nubn  upb  rq   vss  vss nmos_lvt l=20n nfin=1  $ as Nupn
Ndnp  dn   fy   vdd  vdd pmos_lvt l=20n nfin=1  $ slow rise opens the source dummy late
Ndnn  dn   fy   vss  vss nmos_lvt l=20n nfin=8  $ fast fall closes it early
Ndbp  dnb  fq   vdd  vdd pmos_lvt l=20n nfin=1  $ as Ndnp, slow rise opens the source switch late
Ndbn  dnb  fq   vss  vss nmos_lvt l=20n nfin=8  $ as Ndnn, fast fall closes it early

* lock window
* idle falls a fixed time after the first output rises, and the window
* flip-flop samples it as the reset starts. Edges more than about 40 ps apart
* find idle already low and clear win. The delay comes from gate load, not
* from a capacitor, so that it tracks the reset path over corners. win is
* valid only while hold is low.
Nidp1 idm  rq   vdd  vdd pmos_lvt l=20n nfin=2  $ restores idle between comparisons
Nidp2 idle fq   idm  vdd pmos_lvt l=20n nfin=2  $ as Nidp1
Nidn1 idle rq   ids  vss nmos_lvt l=20n nfin=2  $ switch, strong against Nids
Nidn2 idle fq   ids  vss nmos_lvt l=20n nfin=2  $ as Nidn1
Nids  ids  vdd  vss  vss nmos_lvt l=40n nfin=1  $ one shared sink so idle falls at the same rate for one or two outputs
Ncid  vss  idle vss  vss nmos_lvt l=40n nfin=20 $ gate load sets the 40 ps window

Nw1a  wp   idle vdd  vdd pmos_lvt l=20n nfin=1  $ minimum size, clocked early from rd1
Nw1b  wa   rd1  wp   vdd pmos_lvt l=20n nfin=1  $ as Nw1a
Nw1c  wa   idle vss  vss nmos_lvt l=20n nfin=1  $ as Nw1a
Nw2a  wb   rd1  vdd  vdd pmos_lvt l=20n nfin=1  $ as Nw1a
Nw2b  wb   wa   wm   vss nmos_lvt l=20n nfin=2  $ must evaluate inside the reset pulse
Nw2c  wm   rd1  vss  vss nmos_lvt l=20n nfin=2  $ as Nw2b
Nw3a  wo   wb   vdd  vdd pmos_lvt l=20n nfin=2  $ overrides the keeper
Nw3b  wo   rd1  wn   vss nmos_lvt l=20n nfin=2  $ as Nw3a
Nw3c  wn   wb   vss  vss nmos_lvt l=20n nfin=2  $ as Nw3a
Nwip  win  wo   vdd  vdd pmos_lvt l=20n nfin=1  $ output inverter
Nwin  win  wo   vss  vss nmos_lvt l=20n nfin=1  $ as Nwip
Nwkp  wo   win  vdd  vdd pmos_lvt l=40n nfin=1  $ weak keeper holds wo between comparisons
Nwkn  wo   win  vss  vss nmos_lvt l=40n nfin=1  $ as Nwkp

* wire loads
Cw1   rxm  vss  {cw}
Cw2   rx   vss  {cw}
Cw3   ry   vss  {cw}
Cw4   rym  vss  {cw}
Cw5   rq   vss  {cw}
Cw6   fxm  vss  {cw}
Cw7   fx   vss  {cw}
Cw8   fy   vss  {cw}
Cw9   fym  vss  {cw}
Cw10  fq   vss  {cw}
Cw11  rstb vss  {cw}
Cw12  rsm  vss  {cw}
Cw13  rsh  vss  {cw}
Cw14  rd1  vss  {cw}
Cw15  rd2  vss  {cw}
Cw16  rst  vss  {cw}
Cw17  up   vss  {cw}
Cw18  upb  vss  {cw}
Cw19  dn   vss  {cw}
Cw20  dnb  vss  {cw}
Cw21  idm  vss  {cw}
Cw22  idle vss  {cw}
Cw23  ids  vss  {cw}
Cw24  wp   vss  {cw}
Cw25  wa   vss  {cw}
Cw26  wb   vss  {cw}
Cw27  wm   vss  {cw}
Cw28  wo   vss  {cw}
Cw29  wn   vss  {cw}
Cw30  win  vss  {cw}
.ends pfd
