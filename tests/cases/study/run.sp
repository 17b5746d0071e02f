* hand-written tt run in the form of a pc_charge deck
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 25
.param vdd=1.2
.include cells.spice
.param vdd=1.2 freq=500e6
.param per={1/freq}
VDD VDD 0 {vdd}
XDUT in_d0 in_d0_n in_d1 in_d1_n in_s in_s_n PCM PCBM y y_n VDDM VSS el_bbl_mux2_x1
.control
tran 8p 20n
compose states values 6 7 7 0 0 1
let c = 5
while c <= 6
let previous = states[c - 2]
let current = states[c - 1]
let row = vector(2)
echo CHARGE $&c $&previous $&current $&row
let c = c + 1
end
.endc
.param vdd=1.2
