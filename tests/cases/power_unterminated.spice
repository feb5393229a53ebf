.subckt level a y vdd vss
xfirst a y vdd vss inverter
