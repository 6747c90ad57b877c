.subckt refrx refp refn ref vdd vss
Np1 ref refp vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: test comment
Nn1 ref refp vss vss nmos_rvt l=20n nfin=2 $ 2 fins: test comment
.ends
