.subckt fcnt ck gate rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss
* reset
Nn1 rstn rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np2 rstn rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
* clock gate
* gate is sampled at each falling ck edge, so ckg carries only whole low phases of ck
Np3 gatex gate vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn5 gatex ck i4 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn6 i4 gate vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn7 ckg ck vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clocks the first counter stage
Np9 ckg ck i8 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clocks the first counter stage
Np10 i8 gatex vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clocks the first counter stage
* ripple counter, each stage toggles on the falling edge of the one before
Np11 c0x c0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn13 c0x ckg i12 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn14 i12 c0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn15 c0y ckg vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np17 c0y ckg i16 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np18 i16 c0x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn19 c0 c0y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np21 c0 ckg i20 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np22 i20 c0y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np23 c0y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np24 c1x c1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn26 c1x c0 i25 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn27 i25 c1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn28 c1y c0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np30 c1y c0 i29 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np31 i29 c1x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn32 c1 c1y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np34 c1 c0 i33 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np35 i33 c1y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np36 c1y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np37 c2x c2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn39 c2x c1 i38 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn40 i38 c2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn41 c2y c1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np43 c2y c1 i42 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np44 i42 c2x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn45 c2 c2y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np47 c2 c1 i46 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np48 i46 c2y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np49 c2y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np50 c3x c3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn52 c3x c2 i51 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn53 i51 c3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn54 c3y c2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np56 c3y c2 i55 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np57 i55 c3x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn58 c3 c3y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np60 c3 c2 i59 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np61 i59 c3y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np62 c3y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np63 c4x c4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn65 c4x c3 i64 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn66 i64 c4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn67 c4y c3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np69 c4y c3 i68 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np70 i68 c4x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn71 c4 c4y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np73 c4 c3 i72 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np74 i72 c4y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np75 c4y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np76 c5x c5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn78 c5x c4 i77 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn79 i77 c5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn80 c5y c4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np82 c5y c4 i81 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np83 i81 c5x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn84 c5 c5y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np86 c5 c4 i85 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np87 i85 c5y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np88 c5y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np89 c6x c6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn91 c6x c5 i90 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn92 i90 c6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn93 c6y c5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np95 c6y c5 i94 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np96 i94 c6x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn97 c6 c6y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np99 c6 c5 i98 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np100 i98 c6y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np101 c6y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np102 c7x c7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn104 c7x c6 i103 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn105 i103 c7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn106 c7y c6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np108 c7y c6 i107 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np109 i107 c7x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn110 c7 c7y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np112 c7 c6 i111 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np113 i111 c7y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np114 c7y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np115 c8x c8 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn117 c8x c7 i116 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn118 i116 c8 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn119 c8y c7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np121 c8y c7 i120 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np122 i120 c8x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn123 c8 c8y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np125 c8 c7 i124 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np126 i124 c8y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np127 c8y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np128 c9x c9 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn130 c9x c8 i129 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn131 i129 c9 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn132 c9y c8 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np134 c9y c8 i133 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np135 i133 c9x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn136 c9 c9y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np138 c9 c8 i137 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np139 i137 c9y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np140 c9y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np141 c10x c10 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn143 c10x c9 i142 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn144 i142 c10 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn145 c10y c9 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np147 c10y c9 i146 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np148 i146 c10x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn149 c10 c10y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np151 c10 c9 i150 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np152 i150 c10y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss
Np153 c10y rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, counts 3.15 GHz at ss

Cw_i4 i4 vss {cwire*cscale}
Cw_i8 i8 vss {cwire*cscale}
Cw_c0x c0x vss {cwire*cscale}
Cw_c0y c0y vss {cwire*cscale}
Cw_c1x c1x vss {cwire*cscale}
Cw_c1y c1y vss {cwire*cscale}
Cw_c2x c2x vss {cwire*cscale}
Cw_c2y c2y vss {cwire*cscale}
Cw_c3x c3x vss {cwire*cscale}
Cw_c3y c3y vss {cwire*cscale}
Cw_c4x c4x vss {cwire*cscale}
Cw_c4y c4y vss {cwire*cscale}
Cw_c5x c5x vss {cwire*cscale}
Cw_c5y c5y vss {cwire*cscale}
Cw_c6x c6x vss {cwire*cscale}
Cw_c6y c6y vss {cwire*cscale}
Cw_c7x c7x vss {cwire*cscale}
Cw_c7y c7y vss {cwire*cscale}
Cw_c8x c8x vss {cwire*cscale}
Cw_c8y c8y vss {cwire*cscale}
Cw_c9x c9x vss {cwire*cscale}
Cw_c9y c9y vss {cwire*cscale}
Cw_ckg ckg vss {cwire*cscale}
Cw_i12 i12 vss {cwire*cscale}
Cw_i16 i16 vss {cwire*cscale}
Cw_i20 i20 vss {cwire*cscale}
Cw_i25 i25 vss {cwire*cscale}
Cw_i29 i29 vss {cwire*cscale}
Cw_i33 i33 vss {cwire*cscale}
Cw_i38 i38 vss {cwire*cscale}
Cw_i42 i42 vss {cwire*cscale}
Cw_i46 i46 vss {cwire*cscale}
Cw_i51 i51 vss {cwire*cscale}
Cw_i55 i55 vss {cwire*cscale}
Cw_i59 i59 vss {cwire*cscale}
Cw_i64 i64 vss {cwire*cscale}
Cw_i68 i68 vss {cwire*cscale}
Cw_i72 i72 vss {cwire*cscale}
Cw_i77 i77 vss {cwire*cscale}
Cw_i81 i81 vss {cwire*cscale}
Cw_i85 i85 vss {cwire*cscale}
Cw_i90 i90 vss {cwire*cscale}
Cw_i94 i94 vss {cwire*cscale}
Cw_i98 i98 vss {cwire*cscale}
Cw_c10x c10x vss {cwire*cscale}
Cw_c10y c10y vss {cwire*cscale}
Cw_i103 i103 vss {cwire*cscale}
Cw_i107 i107 vss {cwire*cscale}
Cw_i111 i111 vss {cwire*cscale}
Cw_i116 i116 vss {cwire*cscale}
Cw_i120 i120 vss {cwire*cscale}
Cw_i124 i124 vss {cwire*cscale}
Cw_i129 i129 vss {cwire*cscale}
Cw_i133 i133 vss {cwire*cscale}
Cw_i137 i137 vss {cwire*cscale}
Cw_i142 i142 vss {cwire*cscale}
Cw_i146 i146 vss {cwire*cscale}
Cw_i150 i150 vss {cwire*cscale}
Cw_rstn rstn vss {cwire*cscale}
Cw_gatex gatex vss {cwire*cscale}
.ends
