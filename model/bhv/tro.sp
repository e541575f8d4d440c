* ==============================================================================
* tro.sp  Behavioural 24-phase quadrature oscillator
* ==============================================================================
.subckt tro o0p o1p o2p o3p o4p o5p o6p o7p o8p o9p o10p o11p o0n o1n o2n o3n o4n o5n o6n o7n o8n o9n o10n o11n
+ vbp vbf vbn bf0 bf1 bf2 bn0 bn1 bn2 en0 en1 en2 vdd vss
+ f0=4g v0=0.35 kv=-14g fmin=0.5g swing=0.35 sharp=2 arate=2.5g

* tuning, frequency in GHz
Bfreq  freq vss    V = max({fmin}, {f0} + {kv}*(v(vbp,vss) - {v0}))/1g

* release from en0
Brun   run vss     V = 0.5*(1 + tanh(40*(v(en0,vss) - 0.5*v(vdd,vss))))

* quadrature pair with amplitude control
* The oscillator state is a rotating vector, not an accumulated phase,
* because a phase that counts cycles grows until reltol blurs it.
Cqc    qc vss      1p
Cqs    qs vss      1p
Bqc    vss qc      I = v(run,vss)*1p*(-6.283185307e9*v(freq,vss)*v(qs,vss)
+                      + {arate}*(1 - v(qc,vss)**2 - v(qs,vss)**2)*v(qc,vss))
+                      + (1 - v(run,vss))*(1 - v(qc,vss))
Bqs    vss qs      I = v(run,vss)*1p*(6.283185307e9*v(freq,vss)*v(qc,vss)
+                      + {arate}*(1 - v(qc,vss)**2 - v(qs,vss)**2)*v(qs,vss))
+                      - (1 - v(run,vss))*v(qs,vss)

* ring outputs, pair k = 4r + c lags by (4r + 3c) x 15 degrees
Bo0p   o0p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(+1.000000000*v(qc,vss) +0.000000000*v(qs,vss)))/tanh({sharp}))
Bo1p   o1p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(+0.707106781*v(qc,vss) +0.707106781*v(qs,vss)))/tanh({sharp}))
Bo2p   o2p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(+0.000000000*v(qc,vss) +1.000000000*v(qs,vss)))/tanh({sharp}))
Bo3p   o3p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.707106781*v(qc,vss) +0.707106781*v(qs,vss)))/tanh({sharp}))
Bo4p   o4p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(+0.500000000*v(qc,vss) +0.866025404*v(qs,vss)))/tanh({sharp}))
Bo5p   o5p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.258819045*v(qc,vss) +0.965925826*v(qs,vss)))/tanh({sharp}))
Bo6p   o6p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.866025404*v(qc,vss) +0.500000000*v(qs,vss)))/tanh({sharp}))
Bo7p   o7p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.965925826*v(qc,vss) -0.258819045*v(qs,vss)))/tanh({sharp}))
Bo8p   o8p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.500000000*v(qc,vss) +0.866025404*v(qs,vss)))/tanh({sharp}))
Bo9p   o9p vss     V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.965925826*v(qc,vss) +0.258819045*v(qs,vss)))/tanh({sharp}))
Bo10p  o10p vss    V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.866025404*v(qc,vss) -0.500000000*v(qs,vss)))/tanh({sharp}))
Bo11p  o11p vss    V = v(vdd,vss) - {swing/2}*(1 - tanh({sharp}*(-0.258819045*v(qc,vss) -0.965925826*v(qs,vss)))/tanh({sharp}))

Bo0n   o0n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(+1.000000000*v(qc,vss) +0.000000000*v(qs,vss)))/tanh({sharp}))
Bo1n   o1n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(+0.707106781*v(qc,vss) +0.707106781*v(qs,vss)))/tanh({sharp}))
Bo2n   o2n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(+0.000000000*v(qc,vss) +1.000000000*v(qs,vss)))/tanh({sharp}))
Bo3n   o3n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.707106781*v(qc,vss) +0.707106781*v(qs,vss)))/tanh({sharp}))
Bo4n   o4n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(+0.500000000*v(qc,vss) +0.866025404*v(qs,vss)))/tanh({sharp}))
Bo5n   o5n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.258819045*v(qc,vss) +0.965925826*v(qs,vss)))/tanh({sharp}))
Bo6n   o6n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.866025404*v(qc,vss) +0.500000000*v(qs,vss)))/tanh({sharp}))
Bo7n   o7n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.965925826*v(qc,vss) -0.258819045*v(qs,vss)))/tanh({sharp}))
Bo8n   o8n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.500000000*v(qc,vss) +0.866025404*v(qs,vss)))/tanh({sharp}))
Bo9n   o9n vss     V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.965925826*v(qc,vss) +0.258819045*v(qs,vss)))/tanh({sharp}))
Bo10n  o10n vss    V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.866025404*v(qc,vss) -0.500000000*v(qs,vss)))/tanh({sharp}))
Bo11n  o11n vss    V = v(vdd,vss) - {swing/2}*(1 + tanh({sharp}*(-0.258819045*v(qc,vss) -0.965925826*v(qs,vss)))/tanh({sharp}))

.ends tro
