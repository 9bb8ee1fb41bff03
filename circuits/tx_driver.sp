* tx_driver: DQ and DQS output stage of nine legs
.subckt tx_driver gpu gpd gpu_tap gpd_tap lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 lpu6 lpu7 lpu8 lpdb0 lpdb1 lpdb2 lpdb3 lpdb4 lpdb5 lpdb6 lpdb7 lpdb8 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss

* BIT LEGS
xleg0 gpu gpd lpu0 lpdb0 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg
xleg1 gpu gpd lpu1 lpdb1 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg
xleg2 gpu gpd lpu2 lpdb2 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg
xleg3 gpu gpd lpu3 lpdb3 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg
xleg5 gpu gpd lpu5 lpdb5 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg
xleg6 gpu gpd lpu6 lpdb6 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg
xleg7 gpu gpd lpu7 lpdb7 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg

* TAP LEG
xleg4 gpu_tap gpd_tap lpu4 lpdb4 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg

* HALF-STRENGTH LEG
xleg8 gpu gpd lpu8 lpdb8 tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss tx_leg half=1
.ends tx_driver
