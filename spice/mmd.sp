.subckt mmd pin rst n0 n1 n2 n3 n4 mc fb vdd vss
* n4 is left unconnected because n3 and n2 alone select the half count over N = 14 to 25
* reset
Nn1 rstn rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np2 rstn rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
* ratio latches, open in reset and in the terminal state of a low half
Nn4 open rstn i3 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn5 i3 termn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn6 i3 half vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np7 open rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np9 open termn i8 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np10 i8 half vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn11 openn open vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np12 openn open vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np14 i13 n0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np15 nl0 openn i13 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn17 nl0 open i16 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn18 i16 n0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np20 i19 n1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np21 nl1 openn i19 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn23 nl1 open i22 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn24 i22 n1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np26 i25 n2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np27 nl2 openn i25 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn29 nl2 open i28 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn30 i28 n2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np32 i31 n3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np33 nl3 openn i31 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn35 nl3 open i34 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn36 i34 n3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
* terminal state 1111
Nn38 termn s3 i37 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn39 i37 s2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np40 termn s3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np41 termn s2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
* half counter
* from the state 1 0 n3 n2 loaded at 1111, the shift sequence takes N >> 2 states to return to 1111
Np42 s0x s0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np44 s0x termn i43 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np45 i43 nl2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np46 s0x rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn48 s0x pin i47 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn50 i47 s0 i49 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn52 i49 termn i51 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn53 i49 nl2 i51 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn54 i51 rstn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn55 s0y pin vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np57 s0y pin i56 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np58 i56 s0x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn59 s0 s0y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np61 s0 pin i60 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np62 i60 s0y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np63 s1x s0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np65 s1x termn i64 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np66 i64 nl3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np67 s1x rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn69 s1x pin i68 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn71 i68 s0 i70 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn73 i70 termn i72 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn74 i70 nl3 i72 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn75 i72 rstn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn76 s1y pin vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np78 s1y pin i77 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np79 i77 s1x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn80 s1 s1y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np82 s1 pin i81 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np83 i81 s1y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np84 s2x s1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np85 s2x rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn87 s2x pin i86 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn89 i86 s1 i88 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn90 i88 rstn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn91 s2y pin vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np93 s2y pin i92 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np94 i92 s2x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn95 s2 s2y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np97 s2 pin i96 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np98 i96 s2y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np100 s3x s2 i99 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np101 i99 s3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np102 s3x termn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np103 s3x rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn105 s3x pin i104 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn107 i104 s2 i106 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn108 i104 s3 i106 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn110 i106 termn i109 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn111 i109 rstn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn112 s3y pin vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np114 s3y pin i113 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np115 i113 s3x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn116 s3 s3y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np118 s3 pin i117 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np119 i117 s3y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
* half flag, toggled in the terminal state
Np120 halfnx rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np122 halfnx half i121 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np123 halfnx termn i121 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np124 i121 halfn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np125 i121 s3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np126 i121 s2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn128 halfnx pin i127 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn130 i127 rstn i129 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn132 i129 half i131 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn133 i131 termn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn135 i129 halfn i134 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn137 i134 s3 i136 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn138 i136 s2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn139 halfny pin vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np141 halfny pin i140 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np142 i140 halfnx vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn143 halfn halfny vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np145 halfn pin i144 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np146 i144 halfny vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn147 half halfn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np148 half halfn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
* first period mask, set in reset and cleared in state 0000 of the first low half
Nn150 maskb mask i149 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn151 i149 s3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn152 i149 s2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn153 i149 s0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn154 i149 half vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np155 maskb mask vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np157 maskb s3 i156 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np159 i156 s2 i158 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np161 i158 s0 i160 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np162 i160 half vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn164 mask rstn i163 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn165 i163 maskb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np166 mask rstn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np167 mask maskb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
* swallow n1 in state 0000 and n0 in the terminal state of a high half
Nn169 mc s3 i168 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn170 mc s2 i168 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn171 mc s0 i168 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn172 mc nl1 i168 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn173 i168 termn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn174 i168 halfn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Nn175 i168 nl0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np177 mc s3 i176 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np179 i176 s2 i178 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np181 i178 s0 i180 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np182 i180 nl1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np184 mc termn i183 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np186 i183 halfn i185 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
Np187 i185 nl0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, clocked at f_dco/2 at most
* output
Nn188 fb halfn vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the window input
Nn189 fb mask vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the window input
Np191 fb halfn i190 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the window input
Np192 i190 mask vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the window input

Cw_i3 i3 vss {cwire*cscale}
Cw_i8 i8 vss {cwire*cscale}
Cw_s0 s0 vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_s3 s3 vss {cwire*cscale}
Cw_i13 i13 vss {cwire*cscale}
Cw_i16 i16 vss {cwire*cscale}
Cw_i19 i19 vss {cwire*cscale}
Cw_i22 i22 vss {cwire*cscale}
Cw_i25 i25 vss {cwire*cscale}
Cw_i28 i28 vss {cwire*cscale}
Cw_i31 i31 vss {cwire*cscale}
Cw_i34 i34 vss {cwire*cscale}
Cw_i37 i37 vss {cwire*cscale}
Cw_i43 i43 vss {cwire*cscale}
Cw_i47 i47 vss {cwire*cscale}
Cw_i49 i49 vss {cwire*cscale}
Cw_i51 i51 vss {cwire*cscale}
Cw_i56 i56 vss {cwire*cscale}
Cw_i60 i60 vss {cwire*cscale}
Cw_i64 i64 vss {cwire*cscale}
Cw_i68 i68 vss {cwire*cscale}
Cw_i70 i70 vss {cwire*cscale}
Cw_i72 i72 vss {cwire*cscale}
Cw_i77 i77 vss {cwire*cscale}
Cw_i81 i81 vss {cwire*cscale}
Cw_i86 i86 vss {cwire*cscale}
Cw_i88 i88 vss {cwire*cscale}
Cw_i92 i92 vss {cwire*cscale}
Cw_i96 i96 vss {cwire*cscale}
Cw_i99 i99 vss {cwire*cscale}
Cw_nl0 nl0 vss {cwire*cscale}
Cw_nl1 nl1 vss {cwire*cscale}
Cw_nl2 nl2 vss {cwire*cscale}
Cw_nl3 nl3 vss {cwire*cscale}
Cw_s0x s0x vss {cwire*cscale}
Cw_s0y s0y vss {cwire*cscale}
Cw_s1x s1x vss {cwire*cscale}
Cw_s1y s1y vss {cwire*cscale}
Cw_s2x s2x vss {cwire*cscale}
Cw_s2y s2y vss {cwire*cscale}
Cw_s3x s3x vss {cwire*cscale}
Cw_s3y s3y vss {cwire*cscale}
Cw_half half vss {cwire*cscale}
Cw_i104 i104 vss {cwire*cscale}
Cw_i106 i106 vss {cwire*cscale}
Cw_i109 i109 vss {cwire*cscale}
Cw_i113 i113 vss {cwire*cscale}
Cw_i117 i117 vss {cwire*cscale}
Cw_i121 i121 vss {cwire*cscale}
Cw_i127 i127 vss {cwire*cscale}
Cw_i129 i129 vss {cwire*cscale}
Cw_i131 i131 vss {cwire*cscale}
Cw_i134 i134 vss {cwire*cscale}
Cw_i136 i136 vss {cwire*cscale}
Cw_i140 i140 vss {cwire*cscale}
Cw_i144 i144 vss {cwire*cscale}
Cw_i149 i149 vss {cwire*cscale}
Cw_i156 i156 vss {cwire*cscale}
Cw_i158 i158 vss {cwire*cscale}
Cw_i160 i160 vss {cwire*cscale}
Cw_i163 i163 vss {cwire*cscale}
Cw_i168 i168 vss {cwire*cscale}
Cw_i176 i176 vss {cwire*cscale}
Cw_i178 i178 vss {cwire*cscale}
Cw_i180 i180 vss {cwire*cscale}
Cw_i183 i183 vss {cwire*cscale}
Cw_i185 i185 vss {cwire*cscale}
Cw_i190 i190 vss {cwire*cscale}
Cw_mask mask vss {cwire*cscale}
Cw_open open vss {cwire*cscale}
Cw_rstn rstn vss {cwire*cscale}
Cw_halfn halfn vss {cwire*cscale}
Cw_maskb maskb vss {cwire*cscale}
Cw_openn openn vss {cwire*cscale}
Cw_termn termn vss {cwire*cscale}
Cw_halfnx halfnx vss {cwire*cscale}
Cw_halfny halfny vss {cwire*cscale}
.ends
