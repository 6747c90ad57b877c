.subckt fcnt ck gate rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss
* reset
Nn1 rstn rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum, counts 3.15 GHz at ss
Np2 rstn rst vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum, counts 3.15 GHz at ss
* clock gate
* gate is sampled at each falling ck edge, so ckg carries only whole low phases of ck
Np3 gatex gate vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn5 gatex ck i4 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn6 i4 gate vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum, counts 3.15 GHz at ss
Nn7 ckg ck vss vss nmos_rvt l=20n nfin=2 $ 2 fins: clocks the first counter stage
Np9 ckg ck i8 vdd pmos_rvt l=20n nfin=2 $ 2 fins: clocks the first counter stage
Np10 i8 gatex vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: clocks the first counter stage
Nn154 ckgb ckg vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np155 ckgb ckg vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* ripple counter, each stage toggles on the falling edge of the one before
* the master keeper is long and its nmos longer, so that the master input overrides it

* stage 0
Nn156 master0 ckg c0 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np157 master0 ckgb c0 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn158 master0b master0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np159 master0b master0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn160 master0 master0b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np161 master0 master0b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np162 master0 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn163 slave0 ckgb master0b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np164 slave0 ckg master0b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn165 slave0b slave0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np166 slave0b slave0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn167 c0 slave0b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np168 c0 slave0b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn169 slave0 ckg c0 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np170 slave0 ckgb c0 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 1
Nn171 master1 c0 c1 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np172 master1 slave0b c1 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn173 master1b master1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np174 master1b master1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn175 master1 master1b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np176 master1 master1b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np177 master1 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn178 slave1 slave0b master1b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np179 slave1 c0 master1b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn180 slave1b slave1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np181 slave1b slave1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn182 c1 slave1b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np183 c1 slave1b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn184 slave1 c0 c1 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np185 slave1 slave0b c1 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 2
Nn186 master2 c1 c2 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np187 master2 slave1b c2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn188 master2b master2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np189 master2b master2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn190 master2 master2b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np191 master2 master2b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np192 master2 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn193 slave2 slave1b master2b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np194 slave2 c1 master2b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn195 slave2b slave2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np196 slave2b slave2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn197 c2 slave2b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np198 c2 slave2b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn199 slave2 c1 c2 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np200 slave2 slave1b c2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 3
Nn201 master3 c2 c3 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np202 master3 slave2b c3 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn203 master3b master3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np204 master3b master3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn205 master3 master3b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np206 master3 master3b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np207 master3 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn208 slave3 slave2b master3b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np209 slave3 c2 master3b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn210 slave3b slave3 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np211 slave3b slave3 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn212 c3 slave3b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np213 c3 slave3b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn214 slave3 c2 c3 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np215 slave3 slave2b c3 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 4
Nn216 master4 c3 c4 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np217 master4 slave3b c4 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn218 master4b master4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np219 master4b master4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn220 master4 master4b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np221 master4 master4b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np222 master4 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn223 slave4 slave3b master4b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np224 slave4 c3 master4b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn225 slave4b slave4 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np226 slave4b slave4 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn227 c4 slave4b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np228 c4 slave4b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn229 slave4 c3 c4 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np230 slave4 slave3b c4 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 5
Nn231 master5 c4 c5 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np232 master5 slave4b c5 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn233 master5b master5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np234 master5b master5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn235 master5 master5b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np236 master5 master5b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np237 master5 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn238 slave5 slave4b master5b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np239 slave5 c4 master5b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn240 slave5b slave5 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np241 slave5b slave5 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn242 c5 slave5b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np243 c5 slave5b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn244 slave5 c4 c5 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np245 slave5 slave4b c5 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 6
Nn246 master6 c5 c6 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np247 master6 slave5b c6 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn248 master6b master6 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np249 master6b master6 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn250 master6 master6b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np251 master6 master6b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np252 master6 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn253 slave6 slave5b master6b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np254 slave6 c5 master6b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn255 slave6b slave6 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np256 slave6b slave6 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn257 c6 slave6b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np258 c6 slave6b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn259 slave6 c5 c6 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np260 slave6 slave5b c6 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 7
Nn261 master7 c6 c7 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np262 master7 slave6b c7 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn263 master7b master7 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np264 master7b master7 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn265 master7 master7b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np266 master7 master7b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np267 master7 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn268 slave7 slave6b master7b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np269 slave7 c6 master7b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn270 slave7b slave7 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np271 slave7b slave7 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn272 c7 slave7b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np273 c7 slave7b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn274 slave7 c6 c7 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np275 slave7 slave6b c7 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 8
Nn276 master8 c7 c8 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np277 master8 slave7b c8 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn278 master8b master8 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np279 master8b master8 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn280 master8 master8b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np281 master8 master8b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np282 master8 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn283 slave8 slave7b master8b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np284 slave8 c7 master8b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn285 slave8b slave8 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np286 slave8b slave8 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn287 c8 slave8b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np288 c8 slave8b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn289 slave8 c7 c8 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np290 slave8 slave7b c8 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 9
Nn291 master9 c8 c9 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np292 master9 slave8b c9 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn293 master9b master9 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np294 master9b master9 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn295 master9 master9b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np296 master9 master9b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np297 master9 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn298 slave9 slave8b master9b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np299 slave9 c8 master9b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn300 slave9b slave9 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np301 slave9b slave9 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn302 c9 slave9b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np303 c9 slave9b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn304 slave9 c8 c9 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np305 slave9 slave8b c9 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

* stage 10
Nn306 master10 c9 c10 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np307 master10 slave9b c10 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn308 master10b master10 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np309 master10b master10 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn310 master10 master10b vss vss nmos_rvt l=200n nfin=1 $ 200n long: weak keeper, the master input overrides it
Np311 master10 master10b vdd vdd pmos_rvt l=40n nfin=1 $ 40n long: weak keeper, the master input overrides it
Np312 master10 rstn vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: overrides the weak keeper
Nn313 slave10 slave9b master10b vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np314 slave10 c9 master10b vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn315 slave10b slave10 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np316 slave10b slave10 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum
Nn317 c10 slave10b vss vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np318 c10 slave10b vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: overrides the master keeper
Nn319 slave10 c9 c10 vss nmos_rvt l=20n nfin=1 $ 1 fin: minimum
Np320 slave10 slave9b c10 vdd pmos_rvt l=20n nfin=1 $ 1 fin: minimum

Cw_rstn rstn vss {cwire*cscale}
Cw_gatex gatex vss {cwire*cscale}
Cw_i4 i4 vss {cwire*cscale}
Cw_i8 i8 vss {cwire*cscale}
Cw_ckg ckg vss {cwire*cscale}
Cw_ckgb ckgb vss {cwire*cscale}
Cw_master0 master0 vss {cwire*cscale}
Cw_master0b master0b vss {cwire*cscale}
Cw_slave0 slave0 vss {cwire*cscale}
Cw_slave0b slave0b vss {cwire*cscale}
Cw_master1 master1 vss {cwire*cscale}
Cw_master1b master1b vss {cwire*cscale}
Cw_slave1 slave1 vss {cwire*cscale}
Cw_slave1b slave1b vss {cwire*cscale}
Cw_master2 master2 vss {cwire*cscale}
Cw_master2b master2b vss {cwire*cscale}
Cw_slave2 slave2 vss {cwire*cscale}
Cw_slave2b slave2b vss {cwire*cscale}
Cw_master3 master3 vss {cwire*cscale}
Cw_master3b master3b vss {cwire*cscale}
Cw_slave3 slave3 vss {cwire*cscale}
Cw_slave3b slave3b vss {cwire*cscale}
Cw_master4 master4 vss {cwire*cscale}
Cw_master4b master4b vss {cwire*cscale}
Cw_slave4 slave4 vss {cwire*cscale}
Cw_slave4b slave4b vss {cwire*cscale}
Cw_master5 master5 vss {cwire*cscale}
Cw_master5b master5b vss {cwire*cscale}
Cw_slave5 slave5 vss {cwire*cscale}
Cw_slave5b slave5b vss {cwire*cscale}
Cw_master6 master6 vss {cwire*cscale}
Cw_master6b master6b vss {cwire*cscale}
Cw_slave6 slave6 vss {cwire*cscale}
Cw_slave6b slave6b vss {cwire*cscale}
Cw_master7 master7 vss {cwire*cscale}
Cw_master7b master7b vss {cwire*cscale}
Cw_slave7 slave7 vss {cwire*cscale}
Cw_slave7b slave7b vss {cwire*cscale}
Cw_master8 master8 vss {cwire*cscale}
Cw_master8b master8b vss {cwire*cscale}
Cw_slave8 slave8 vss {cwire*cscale}
Cw_slave8b slave8b vss {cwire*cscale}
Cw_master9 master9 vss {cwire*cscale}
Cw_master9b master9b vss {cwire*cscale}
Cw_slave9 slave9 vss {cwire*cscale}
Cw_slave9b slave9b vss {cwire*cscale}
Cw_master10 master10 vss {cwire*cscale}
Cw_master10b master10b vss {cwire*cscale}
Cw_slave10 slave10 vss {cwire*cscale}
Cw_slave10b slave10b vss {cwire*cscale}
.ends
