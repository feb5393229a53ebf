* two .ic lines of a loop deck
xtop ref_in lc0 lf0 vdda vddd 0 pll_top
.ic v(xtop.xanalog.outp)=1.85 v(xtop.xanalog.outn)=1.75
.IC v(lc0)=1.8 v(lf0)=0 v(ldiv_rst_n)=-1.5e-3
.nodeset v(lf1)=0.9
.end
