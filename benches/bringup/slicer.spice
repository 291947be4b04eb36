* Slicer bench model

.subckt slicer inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 nbias q vnw vddd vss
cinp inp vss 5f
cinn inn vss 5f

* input difference with the trim code, 1.5 mV a step
bdiff diff vss v = v(inp) - v(inn) + 1.5m * (-64 * u(v(trim6) - v(vddd) / 2)
+ + 32 * u(v(trim5) - v(vddd) / 2) + 16 * u(v(trim4) - v(vddd) / 2)
+ + 8 * u(v(trim3) - v(vddd) / 2) + 4 * u(v(trim2) - v(vddd) / 2)
+ + 2 * u(v(trim1) - v(vddd) / 2) + u(v(trim0) - v(vddd) / 2))

* master tracks while clk is low, so it holds the value at the rising edge
bmaster_on master_on vss v = v(vddd) / 2 - v(clk)
smaster diff master master_on vss track
cmaster master vss 10f

* slave copies the master while clk is high
bslave_on slave_on vss v = v(clk) - v(vddd) / 2
bmaster_copy master_copy vss v = v(master)
sslave master_copy slave slave_on vss track
cslave slave vss 10f

* decision held until the next rising edge
bq q_drive vss v = v(vddd) * 0.5 * (1 + tanh(v(slave) / 0.2m))
rq q_drive q 1k
cq q vss 20f

* supply load, a sixth of 5 mW
rsupply vddd vss 1728

.model track sw vt=0 vh=0.01 ron=100 roff=1e12
.ends slicer
