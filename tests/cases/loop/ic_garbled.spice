* an .ic term without a value
.ic v(lc0)=1.8 v(lf0)=
.end
