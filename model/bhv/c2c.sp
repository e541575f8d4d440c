* ==============================================================================
* c2c.sp  Behavioural CML-to-CMOS converter
* ==============================================================================
.subckt c2c inp inn out vdd vss gain=30 gstage=1m cstage=3f

* comparator
Bcmp   cmp vss     V = 0.5*v(vdd,vss)*(1 + tanh({gain}*v(inp,inn)))

* delay and edge, six buffered 3 ps poles
Bst1   vss st1     I = {gstage}*v(cmp,st1)
Cst1   st1 vss     {cstage}
Bst2   vss st2     I = {gstage}*v(st1,st2)
Cst2   st2 vss     {cstage}
Bst3   vss st3     I = {gstage}*v(st2,st3)
Cst3   st3 vss     {cstage}
Bst4   vss st4     I = {gstage}*v(st3,st4)
Cst4   st4 vss     {cstage}
Bst5   vss st5     I = {gstage}*v(st4,st5)
Cst5   st5 vss     {cstage}
Bst6   vss st6     I = {gstage}*v(st5,st6)
Cst6   st6 vss     {cstage}

* output
Bout   out vss     V = v(st6,vss)

.ends c2c
