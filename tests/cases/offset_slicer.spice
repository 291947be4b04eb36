* Slicer bench model with a fixed input offset

.subckt slicer inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 nbias q vnw vddd vss
cinp inp vss 5f
cinn inn vss 5f

* decide on the input difference less the offset, trims ignored
bdiff diff vss v = v(inp) - v(inn) - {slicer_offset}

* master tracks while clk is low, slave copies it while clk is high
bmaster_on master_on vss v = v(vddd) / 2 - v(clk)
smaster diff master master_on vss track
cmaster master vss 10f
bslave_on slave_on vss v = v(clk) - v(vddd) / 2
bmaster_copy master_copy vss v = v(master)
sslave master_copy slave slave_on vss track
cslave slave vss 10f
bq q_drive vss v = v(vddd) * 0.5 * (1 + tanh(v(slave) / 0.2m))
rq q_drive q 1k
cq q vss 20f

.model track sw vt=0 vh=0.01 ron=100 roff=1e12
.ends slicer
