* signoff header
.temp 25
.param cw=0.3f
