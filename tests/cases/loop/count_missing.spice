* broken
xa in out vdd 0 nosuchcell
.end
