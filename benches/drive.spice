* supply, enable and trim drive
* the decks give the sources vsupply and enable, and the parameter code

rsupply vsupply vbus 10
vidd vbus vdd 0
renable enable en 10k

etrim0 trim0_drive 0 vsupply 0 {code-2*floor(code/2)}
etrim1 trim1_drive 0 vsupply 0 {floor(code/2)-2*floor(code/4)}
etrim2 trim2_drive 0 vsupply 0 {floor(code/4)-2*floor(code/8)}
etrim3 trim3_drive 0 vsupply 0 {floor(code/8)-2*floor(code/16)}
etrim4 trim4_drive 0 vsupply 0 {floor(code/16)}
rtrim0 trim0_drive trim0 10k
rtrim1 trim1_drive trim1 10k
rtrim2 trim2_drive trim2 10k
rtrim3 trim3_drive trim3 10k
rtrim4 trim4_drive trim4 10k

* zero-TC sink: zen from zmode (1 on, 0 off), tz0 to tz3 from zcode
.param zmode=1 zcode=7
ezen zen_drive 0 vsupply 0 {zmode}
rzen zen_drive zen 10k
etz0 tz0_drive 0 vsupply 0 {zcode-2*floor(zcode/2)}
etz1 tz1_drive 0 vsupply 0 {floor(zcode/2)-2*floor(zcode/4)}
etz2 tz2_drive 0 vsupply 0 {floor(zcode/4)-2*floor(zcode/8)}
etz3 tz3_drive 0 vsupply 0 {floor(zcode/8)}
rtz0 tz0_drive tz0 10k
rtz1 tz1_drive tz1 10k
rtz2 tz2_drive tz2 10k
rtz3 tz3_drive tz3 10k
