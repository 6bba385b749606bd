time walk from 5 to 80 fc at threshold code 1, after the trim search

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vref vref_src 0 0.6
rvref vref_src vref 100
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 100n 0 102n {vdd})
rrstn rstn_src rstn 100
vstart start_src 0 pwl(0 0 120n 0 122n {vdd} 520n {vdd} 522n 0)
rstart start_src start 100
vcode1 code_one 0 {vdd}

* 5 fc at 8 us, 80 fc at 9 us
cdet qin 0 20p
iin qin 0 pwl(0 0 8u 0 8.03u 90.9n 8.11u 0 9u 0 9.03u 1.4545u 9.11u 0)

xdut vdd 0 qin vref thr0 thr1 thr2 thr3 thr4 trim0 trim1 trim2 trim3 trim4 rst_en shout hit channel
.include ../spice/channel.sp
.include ../spice/shaper.sp
.include ../spice/threshold.sp
cshout shout 0 1p

xlogic vdd clk rstn start hit 0 0 0 0 code_one thr4 thr3 thr2 thr1 thr0 trim4 trim3 trim2 trim1 trim0 rst_en done trim_logic
.include trim_logic.sp
chitload hit 0 20f

* a time point every nanosecond while each pulse crosses the threshold, because the 5 fc
* decision is slow at small overdrive and a largest step of 2 ns moved the walk by 0.3 ns
vfine fine 0 pwl(
+ 0 0 8000n 0 8001n 0 8002n 0 8003n 0 8004n 0 8005n 0 8006n 0 8007n 0 8008n 0 8009n 0 8010n 0
+ 8011n 0 8012n 0 8013n 0 8014n 0 8015n 0 8016n 0 8017n 0 8018n 0 8019n 0 8020n 0 8021n 0 8022n 0
+ 8023n 0 8024n 0 8025n 0 8026n 0 8027n 0 8028n 0 8029n 0 8030n 0 8031n 0 8032n 0 8033n 0 8034n 0
+ 8035n 0 8036n 0 8037n 0 8038n 0 8039n 0 8040n 0 8041n 0 8042n 0 8043n 0 8044n 0 8045n 0 8046n 0
+ 8047n 0 8048n 0 8049n 0 8050n 0 8051n 0 8052n 0 8053n 0 8054n 0 8055n 0 8056n 0 8057n 0 8058n 0
+ 8059n 0 8060n 0 8061n 0 8062n 0 8063n 0 8064n 0 8065n 0 8066n 0 8067n 0 8068n 0 8069n 0 8070n 0
+ 8071n 0 8072n 0 8073n 0 8074n 0 8075n 0 8076n 0 8077n 0 8078n 0 8079n 0 8080n 0 8081n 0 8082n 0
+ 8083n 0 8084n 0 8085n 0 8086n 0 8087n 0 8088n 0 8089n 0 8090n 0 8091n 0 8092n 0 8093n 0 8094n 0
+ 8095n 0 8096n 0 8097n 0 8098n 0 8099n 0 8100n 0 8101n 0 8102n 0 8103n 0 8104n 0 8105n 0 8106n 0
+ 8107n 0 8108n 0 8109n 0 8110n 0 8111n 0 8112n 0 8113n 0 8114n 0 8115n 0 8116n 0 8117n 0 8118n 0
+ 8119n 0 8120n 0 8121n 0 8122n 0 8123n 0 8124n 0 8125n 0 8126n 0 8127n 0 8128n 0 8129n 0 8130n 0
+ 8131n 0 8132n 0 8133n 0 8134n 0 8135n 0 8136n 0 8137n 0 8138n 0 8139n 0 8140n 0 8141n 0 8142n 0
+ 8143n 0 8144n 0 8145n 0 8146n 0 8147n 0 8148n 0 8149n 0 8150n 0 9000n 0 9001n 0 9002n 0 9003n 0
+ 9004n 0 9005n 0 9006n 0 9007n 0 9008n 0 9009n 0 9010n 0 9011n 0 9012n 0 9013n 0 9014n 0 9015n 0
+ 9016n 0 9017n 0 9018n 0 9019n 0 9020n 0 9021n 0 9022n 0 9023n 0 9024n 0 9025n 0 9026n 0 9027n 0
+ 9028n 0 9029n 0 9030n 0 9031n 0 9032n 0 9033n 0 9034n 0 9035n 0 9036n 0 9037n 0 9038n 0 9039n 0
+ 9040n 0 9041n 0 9042n 0 9043n 0 9044n 0 9045n 0 9046n 0 9047n 0 9048n 0 9049n 0 9050n 0 9051n 0
+ 9052n 0 9053n 0 9054n 0 9055n 0 9056n 0 9057n 0 9058n 0 9059n 0 9060n 0 9.5u 0)
rfine fine 0 1k

* the armed latch keeps either state while hit is high at the operating point, so start it armed
.nodeset v(xdut.xreset.armed)={vdd} v(xdut.xreset.armedb)=0

.csparam supply={vdd}
.control
* ngspice drops trtol to 1 with XSPICE devices present unless told otherwise; 7 stalled the
* co-simulation now and then
set xtrtol=3
save hit done
* steps over 5 ns stalled the co-simulation
tran 1n 9.5u 0 5n
let hit_level = v(hit)/supply
meas tran t_small when hit_level=0.5 rise=1 from=8u to=9u
meas tran t_large when hit_level=0.5 rise=1 from=9u to=9.5u
let walk_ns = ((t_small - 8u) - (t_large - 9u))*1e9
print walk_ns
.endc
.end
