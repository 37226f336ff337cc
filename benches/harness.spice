* ------------------------------------------------------------------
* harness.spice  converter bench surroundings shared by the decks
* ------------------------------------------------------------------

* The deck sets vdd, csig, cstand, cpin, pch0 and swaprnd, and drives the
* nodes vdd, rstn, force and fc0 to fc4.

.include ../circuits/floatcdc.spice

* A charge tolerance of 0.1 pC lets the step grow on the phase edges,
* where most of the time points go. The latch regeneration after PL,
* where a long step failed, is held short by the vertices below.
.options chgtol=1e-13

* ------------------------------------------------------------------
* Supply ramp step
* ------------------------------------------------------------------

* A source of 0 V whose vertices, every 2 ns from 0.4 us to 1.6 us, are
* breakpoints that keep the step short while VDD passes the device
* thresholds in the 2 us ramp of the decks. With 5 ns steps there the
* logic, the swap state NORs and the latches woke together and the
* Newton iterations ended in NaN node voltages (balance deck at
* slow_cold, 0.921 us). The source is written by scripts/ramp_vertices.py,
* and `make test` checks that it is unchanged.
VRMP rmp 0 PWL(0 0
+ 400n 0 402n 0 404n 0 406n 0 408n 0 410n 0 412n 0 414n 0 416n 0 418n 0 420n 0 422n 0
+ 424n 0 426n 0 428n 0 430n 0 432n 0 434n 0 436n 0 438n 0 440n 0 442n 0 444n 0 446n 0
+ 448n 0 450n 0 452n 0 454n 0 456n 0 458n 0 460n 0 462n 0 464n 0 466n 0 468n 0 470n 0
+ 472n 0 474n 0 476n 0 478n 0 480n 0 482n 0 484n 0 486n 0 488n 0 490n 0 492n 0 494n 0
+ 496n 0 498n 0 500n 0 502n 0 504n 0 506n 0 508n 0 510n 0 512n 0 514n 0 516n 0 518n 0
+ 520n 0 522n 0 524n 0 526n 0 528n 0 530n 0 532n 0 534n 0 536n 0 538n 0 540n 0 542n 0
+ 544n 0 546n 0 548n 0 550n 0 552n 0 554n 0 556n 0 558n 0 560n 0 562n 0 564n 0 566n 0
+ 568n 0 570n 0 572n 0 574n 0 576n 0 578n 0 580n 0 582n 0 584n 0 586n 0 588n 0 590n 0
+ 592n 0 594n 0 596n 0 598n 0 600n 0 602n 0 604n 0 606n 0 608n 0 610n 0 612n 0 614n 0
+ 616n 0 618n 0 620n 0 622n 0 624n 0 626n 0 628n 0 630n 0 632n 0 634n 0 636n 0 638n 0
+ 640n 0 642n 0 644n 0 646n 0 648n 0 650n 0 652n 0 654n 0 656n 0 658n 0 660n 0 662n 0
+ 664n 0 666n 0 668n 0 670n 0 672n 0 674n 0 676n 0 678n 0 680n 0 682n 0 684n 0 686n 0
+ 688n 0 690n 0 692n 0 694n 0 696n 0 698n 0 700n 0 702n 0 704n 0 706n 0 708n 0 710n 0
+ 712n 0 714n 0 716n 0 718n 0 720n 0 722n 0 724n 0 726n 0 728n 0 730n 0 732n 0 734n 0
+ 736n 0 738n 0 740n 0 742n 0 744n 0 746n 0 748n 0 750n 0 752n 0 754n 0 756n 0 758n 0
+ 760n 0 762n 0 764n 0 766n 0 768n 0 770n 0 772n 0 774n 0 776n 0 778n 0 780n 0 782n 0
+ 784n 0 786n 0 788n 0 790n 0 792n 0 794n 0 796n 0 798n 0 800n 0 802n 0 804n 0 806n 0
+ 808n 0 810n 0 812n 0 814n 0 816n 0 818n 0 820n 0 822n 0 824n 0 826n 0 828n 0 830n 0
+ 832n 0 834n 0 836n 0 838n 0 840n 0 842n 0 844n 0 846n 0 848n 0 850n 0 852n 0 854n 0
+ 856n 0 858n 0 860n 0 862n 0 864n 0 866n 0 868n 0 870n 0 872n 0 874n 0 876n 0 878n 0
+ 880n 0 882n 0 884n 0 886n 0 888n 0 890n 0 892n 0 894n 0 896n 0 898n 0 900n 0 902n 0
+ 904n 0 906n 0 908n 0 910n 0 912n 0 914n 0 916n 0 918n 0 920n 0 922n 0 924n 0 926n 0
+ 928n 0 930n 0 932n 0 934n 0 936n 0 938n 0 940n 0 942n 0 944n 0 946n 0 948n 0 950n 0
+ 952n 0 954n 0 956n 0 958n 0 960n 0 962n 0 964n 0 966n 0 968n 0 970n 0 972n 0 974n 0
+ 976n 0 978n 0 980n 0 982n 0 984n 0 986n 0 988n 0 990n 0 992n 0 994n 0 996n 0 998n 0
+ 1000n 0 1002n 0 1004n 0 1006n 0 1008n 0 1010n 0 1012n 0 1014n 0 1016n 0 1018n 0 1020n 0 1022n 0
+ 1024n 0 1026n 0 1028n 0 1030n 0 1032n 0 1034n 0 1036n 0 1038n 0 1040n 0 1042n 0 1044n 0 1046n 0
+ 1048n 0 1050n 0 1052n 0 1054n 0 1056n 0 1058n 0 1060n 0 1062n 0 1064n 0 1066n 0 1068n 0 1070n 0
+ 1072n 0 1074n 0 1076n 0 1078n 0 1080n 0 1082n 0 1084n 0 1086n 0 1088n 0 1090n 0 1092n 0 1094n 0
+ 1096n 0 1098n 0 1100n 0 1102n 0 1104n 0 1106n 0 1108n 0 1110n 0 1112n 0 1114n 0 1116n 0 1118n 0
+ 1120n 0 1122n 0 1124n 0 1126n 0 1128n 0 1130n 0 1132n 0 1134n 0 1136n 0 1138n 0 1140n 0 1142n 0
+ 1144n 0 1146n 0 1148n 0 1150n 0 1152n 0 1154n 0 1156n 0 1158n 0 1160n 0 1162n 0 1164n 0 1166n 0
+ 1168n 0 1170n 0 1172n 0 1174n 0 1176n 0 1178n 0 1180n 0 1182n 0 1184n 0 1186n 0 1188n 0 1190n 0
+ 1192n 0 1194n 0 1196n 0 1198n 0 1200n 0 1202n 0 1204n 0 1206n 0 1208n 0 1210n 0 1212n 0 1214n 0
+ 1216n 0 1218n 0 1220n 0 1222n 0 1224n 0 1226n 0 1228n 0 1230n 0 1232n 0 1234n 0 1236n 0 1238n 0
+ 1240n 0 1242n 0 1244n 0 1246n 0 1248n 0 1250n 0 1252n 0 1254n 0 1256n 0 1258n 0 1260n 0 1262n 0
+ 1264n 0 1266n 0 1268n 0 1270n 0 1272n 0 1274n 0 1276n 0 1278n 0 1280n 0 1282n 0 1284n 0 1286n 0
+ 1288n 0 1290n 0 1292n 0 1294n 0 1296n 0 1298n 0 1300n 0 1302n 0 1304n 0 1306n 0 1308n 0 1310n 0
+ 1312n 0 1314n 0 1316n 0 1318n 0 1320n 0 1322n 0 1324n 0 1326n 0 1328n 0 1330n 0 1332n 0 1334n 0
+ 1336n 0 1338n 0 1340n 0 1342n 0 1344n 0 1346n 0 1348n 0 1350n 0 1352n 0 1354n 0 1356n 0 1358n 0
+ 1360n 0 1362n 0 1364n 0 1366n 0 1368n 0 1370n 0 1372n 0 1374n 0 1376n 0 1378n 0 1380n 0 1382n 0
+ 1384n 0 1386n 0 1388n 0 1390n 0 1392n 0 1394n 0 1396n 0 1398n 0 1400n 0 1402n 0 1404n 0 1406n 0
+ 1408n 0 1410n 0 1412n 0 1414n 0 1416n 0 1418n 0 1420n 0 1422n 0 1424n 0 1426n 0 1428n 0 1430n 0
+ 1432n 0 1434n 0 1436n 0 1438n 0 1440n 0 1442n 0 1444n 0 1446n 0 1448n 0 1450n 0 1452n 0 1454n 0
+ 1456n 0 1458n 0 1460n 0 1462n 0 1464n 0 1466n 0 1468n 0 1470n 0 1472n 0 1474n 0 1476n 0 1478n 0
+ 1480n 0 1482n 0 1484n 0 1486n 0 1488n 0 1490n 0 1492n 0 1494n 0 1496n 0 1498n 0 1500n 0 1502n 0
+ 1504n 0 1506n 0 1508n 0 1510n 0 1512n 0 1514n 0 1516n 0 1518n 0 1520n 0 1522n 0 1524n 0 1526n 0
+ 1528n 0 1530n 0 1532n 0 1534n 0 1536n 0 1538n 0 1540n 0 1542n 0 1544n 0 1546n 0 1548n 0 1550n 0
+ 1552n 0 1554n 0 1556n 0 1558n 0 1560n 0 1562n 0 1564n 0 1566n 0 1568n 0 1570n 0 1572n 0 1574n 0
+ 1576n 0 1578n 0 1580n 0 1582n 0 1584n 0 1586n 0 1588n 0 1590n 0 1592n 0 1594n 0 1596n 0 1598n 0
+ 1600n 0)
RRMP rmp 0 1k

* ------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------

IREF vdd iref 10u
RREF vdd iref 10Meg            $ shunt of the reference source

* ------------------------------------------------------------------
* Phases, 100 ohm sources with 1 ns edges
* ------------------------------------------------------------------

* Each edge is the 1 ns ramp of a pulse source, written as a PWL with
* vertices through the edge and 2.5 ns after it. The vertices are
* breakpoints and keep the step short while the gate drivers switch.
* With longer steps there the converter runs stopped with "Timestep too
* small" at the P2 and PL edges. The PL rising edge has a vertex every
* 0.1 ns from its middle, where KL starts the latch, and then every
* 0.25 ns for 4 ns, while the latch regenerates: with steps of 0.13 ns
* and 0.2 ns there the Newton iterations ended in NaN node voltages
* (ngspice's debug output), and every shorter retry failed as well.
VP1  p1s  0 PWL(0 {0}
+ 10n {0} 10.1n {vdd*0.1} 10.2n {vdd*0.2} 10.35n {vdd*0.35} 10.5n {vdd*0.5} 10.75n {vdd*0.75} 11n {vdd} 11.5n {vdd} 12.5n {vdd}
+ 480n {vdd} 480.1n {vdd*0.9} 480.2n {vdd*0.8} 480.35n {vdd*0.65} 480.5n {vdd*0.5} 480.75n {vdd*0.25} 481n {0} 481.5n {0} 482.5n {0}
+ 1010n {0}) r=10n
VPL  pls  0 PWL(0 {0}
+ 482n {0} 482.1n {vdd*0.1} 482.2n {vdd*0.2} 482.35n {vdd*0.35} 482.5n {vdd*0.5} 482.6n {vdd*0.6} 482.7n {vdd*0.7} 482.8n {vdd*0.8}
+ 482.9n {vdd*0.9} 483n {vdd}
+ 483.25n {vdd} 483.5n {vdd} 483.75n {vdd} 484n {vdd} 484.25n {vdd} 484.5n {vdd} 484.75n {vdd} 485n {vdd} 485.25n {vdd} 485.5n {vdd} 485.75n {vdd} 486n {vdd} 486.25n {vdd} 486.5n {vdd} 486.75n {vdd} 487n {vdd}
+ 582n {vdd} 582.1n {vdd*0.9} 582.2n {vdd*0.8} 582.35n {vdd*0.65} 582.5n {vdd*0.5} 582.75n {vdd*0.25} 583n {0} 583.5n {0} 584.5n {0}
+ 1482n {0}) r=482n
VP2  p2s  0 PWL(0 {0}
+ 505n {0} 505.1n {vdd*0.1} 505.2n {vdd*0.2} 505.35n {vdd*0.35} 505.5n {vdd*0.5} 505.75n {vdd*0.75} 506n {vdd} 506.5n {vdd} 507.5n {vdd}
+ 990n {vdd} 990.1n {vdd*0.9} 990.2n {vdd*0.8} 990.35n {vdd*0.65} 990.5n {vdd*0.5} 990.75n {vdd*0.25} 991n {0} 991.5n {0} 992.5n {0}
+ 1505n {0}) r=505n
VPCH pchs 0 PWL(0 {vdd*pch0}
+ 999.5n {vdd*pch0} 999.6n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.1} 999.7n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.2} 999.85n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.35} 1000n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.5} 1000.25n {vdd*pch0+(vdd*(1-pch0)-vdd*pch0)*0.75} 1000.5n {vdd*(1-pch0)} 1001n {vdd*(1-pch0)} 1002n {vdd*(1-pch0)}
+ 1999.5n {vdd*(1-pch0)} 1999.6n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.1} 1999.7n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.2} 1999.85n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.35} 2000n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.5} 2000.25n {vdd*(1-pch0)+(vdd*pch0-vdd*(1-pch0))*0.75} 2000.5n {vdd*pch0} 2001n {vdd*pch0} 2002n {vdd*pch0}
+ 2999.5n {vdd*pch0}) r=999.5n
RP1  p1s  p1  100
RPL  pls  pl  100
RP2  p2s  p2  100
RPCH pchs pch 100

* ------------------------------------------------------------------
* Sensor
* ------------------------------------------------------------------

* the target floats: 30 pF to the interference source, a 1 Tohm leak
CXA ela tgt {csig+cstand}
CXB elb tgt {csig+cstand}
CTI tgt itf 30p
RTL tgt 0 1T
VITF itfs 0 0
RITF itfs itf 50
CPA ela 0 {cpin}
CPB elb 0 {cpin}

* ------------------------------------------------------------------
* Converter and its pin loads
* ------------------------------------------------------------------

XDUT vdd 0 iref ela elb p1 p2 pl pch swaprnd rstn force fc0 fc1 fc2 fc3 fc4
+ bit done code0 code1 code2 code3 code4 floatcdc
CLB bit   0 2p
CLD done  0 2p
CL0 code0 0 2p
CL1 code1 0 2p
CL2 code2 0 2p
CL3 code3 0 2p
CL4 code4 0 2p

* swap mode, static like the decks' other pins
VSWR swrs 0 {vdd*swaprnd}
RSWR swrs swaprnd 1k

* ------------------------------------------------------------------
* Replica capacitors at this corner
* ------------------------------------------------------------------

* one C_fb unit and one zoom unit ramped at 1 V/us, so each current in
* A is the unit's capacitance in uF; the decks measure them at 0.5 us
VTF tfb 0 PWL(0 0 1u 1 2u 1)
VTZ tzu 0 PWL(0 0 1u 1 2u 1)
XTF tfb 0 cap_cmim w=40.8u l=40.8u
XTZ tzu 0 cap_cmim w=11.5u l=11.5u
