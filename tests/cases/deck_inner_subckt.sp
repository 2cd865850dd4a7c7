* Deliberate test case: a loop bench that builds the transconductor from the
* subcircuits inside its file, which the drawn cell's extraction does not define
xbias ib vref vbn vbt vdd vss gm_bias
xsidep ifp outp sensep xp vref vbn vbt vctl vdd vss
+ gm_side
xwhole ifp ifn outp outn vctl ib xp xn xp xn vdd vss gm
