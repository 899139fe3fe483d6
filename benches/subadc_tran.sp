sub-adc thresholds and decision time
.include ../spice/sub_adc.spice
.param scale=1 shift=0 overdrive=0 selected={vdd}

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vss vss 0 0

* references from pins, 20 pF of mim at the macro
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
xcrefp vrefp vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
xcrefn vrefn vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

* differential input: stepped windows, alternating overdrive, shift
vcmp common_p 0 0.9
vstepp step_p common_p
+ pwl( 0n {-0.35*scale} 4n {-0.35*scale} 4.1n {-0.35*scale} 9n {-0.35*scale} 9.1n {-0.35*scale}
+ 14n {-0.35*scale} 14.1n {-0.35*scale} 19n {-0.35*scale} 19.1n {-0.345*scale} 24n {-0.345*scale}
+ 24.1n {-0.3445*scale} 29n {-0.3445*scale} 29.1n {-0.344*scale} 34n {-0.344*scale}
+ 34.1n {-0.3435*scale} 39n {-0.3435*scale} 39.1n {-0.343*scale} 44n {-0.343*scale}
+ 44.1n {-0.3425*scale} 49n {-0.3425*scale} 49.1n {-0.342*scale} 54n {-0.342*scale}
+ 54.1n {-0.3415*scale} 59n {-0.3415*scale} 59.1n {-0.341*scale} 64n {-0.341*scale}
+ 64.1n {-0.3405*scale} 69n {-0.3405*scale} 69.1n {-0.34*scale} 74n {-0.34*scale}
+ 74.1n {-0.3395*scale} 79n {-0.3395*scale} 79.1n {-0.339*scale} 84n {-0.339*scale}
+ 84.1n {-0.3385*scale} 89n {-0.3385*scale} 89.1n {-0.338*scale} 94n {-0.338*scale}
+ 94.1n {-0.3375*scale} 99n {-0.3375*scale} 99.1n {-0.337*scale} 104n {-0.337*scale}
+ 104.1n {-0.3365*scale} 109n {-0.3365*scale} 109.1n {-0.336*scale} 114n {-0.336*scale}
+ 114.1n {-0.3355*scale} 119n {-0.3355*scale} 119.1n {-0.335*scale} 124n {-0.335*scale}
+ 124.1n {-0.3345*scale} 129n {-0.3345*scale} 129.1n {-0.334*scale} 134n {-0.334*scale}
+ 134.1n {-0.3335*scale} 139n {-0.3335*scale} 139.1n {-0.333*scale} 144n {-0.333*scale}
+ 144.1n {-0.3325*scale} 149n {-0.3325*scale} 149.1n {-0.332*scale} 154n {-0.332*scale}
+ 154.1n {-0.3315*scale} 159n {-0.3315*scale} 159.1n {-0.331*scale} 164n {-0.331*scale}
+ 164.1n {-0.3305*scale} 169n {-0.3305*scale} 169.1n {-0.33*scale} 174n {-0.33*scale}
+ 174.1n {-0.3295*scale} 179n {-0.3295*scale} 179.1n {-0.329*scale} 184n {-0.329*scale}
+ 184.1n {-0.3285*scale} 189n {-0.3285*scale} 189.1n {-0.328*scale} 194n {-0.328*scale}
+ 194.1n {-0.3275*scale} 199n {-0.3275*scale} 199.1n {-0.327*scale} 204n {-0.327*scale}
+ 204.1n {-0.3265*scale} 209n {-0.3265*scale} 209.1n {-0.326*scale} 214n {-0.326*scale}
+ 214.1n {-0.3255*scale} 219n {-0.3255*scale} 219.1n {-0.325*scale} 224n {-0.325*scale}
+ 224.1n {-0.3245*scale} 229n {-0.3245*scale} 229.1n {-0.324*scale} 234n {-0.324*scale}
+ 234.1n {-0.3235*scale} 239n {-0.3235*scale} 239.1n {-0.323*scale} 244n {-0.323*scale}
+ 244.1n {-0.3225*scale} 249n {-0.3225*scale} 249.1n {-0.322*scale} 254n {-0.322*scale}
+ 254.1n {-0.3215*scale} 259n {-0.3215*scale} 259.1n {-0.321*scale} 264n {-0.321*scale}
+ 264.1n {-0.3205*scale} 269n {-0.3205*scale} 269.1n {-0.32*scale} 274n {-0.32*scale}
+ 274.1n {-0.3195*scale} 279n {-0.3195*scale} 279.1n {-0.319*scale} 284n {-0.319*scale}
+ 284.1n {-0.3185*scale} 289n {-0.3185*scale} 289.1n {-0.318*scale} 294n {-0.318*scale}
+ 294.1n {-0.3175*scale} 299n {-0.3175*scale} 299.1n {-0.317*scale} 304n {-0.317*scale}
+ 304.1n {-0.3165*scale} 309n {-0.3165*scale} 309.1n {-0.316*scale} 314n {-0.316*scale}
+ 314.1n {-0.3155*scale} 319n {-0.3155*scale} 319.1n {-0.315*scale} 324n {-0.315*scale}
+ 324.1n {-0.3145*scale} 329n {-0.3145*scale} 329.1n {-0.314*scale} 334n {-0.314*scale}
+ 334.1n {-0.3135*scale} 339n {-0.3135*scale} 339.1n {-0.313*scale} 344n {-0.313*scale}
+ 344.1n {-0.3125*scale} 349n {-0.3125*scale} 349.1n {-0.312*scale} 354n {-0.312*scale}
+ 354.1n {-0.3115*scale} 359n {-0.3115*scale} 359.1n {-0.311*scale} 364n {-0.311*scale}
+ 364.1n {-0.3105*scale} 369n {-0.3105*scale} 369.1n {-0.31*scale} 374n {-0.31*scale}
+ 374.1n {-0.3095*scale} 379n {-0.3095*scale} 379.1n {-0.309*scale} 384n {-0.309*scale}
+ 384.1n {-0.3085*scale} 389n {-0.3085*scale} 389.1n {-0.308*scale} 394n {-0.308*scale}
+ 394.1n {-0.3075*scale} 399n {-0.3075*scale} 399.1n {-0.307*scale} 404n {-0.307*scale}
+ 404.1n {-0.3065*scale} 409n {-0.3065*scale} 409.1n {-0.306*scale} 414n {-0.306*scale}
+ 414.1n {-0.3055*scale} 419n {-0.3055*scale} 419.1n {-0.305*scale} 424n {-0.305*scale}
+ 424.1n {-0.045*scale} 429n {-0.045*scale} 429.1n {-0.0445*scale} 434n {-0.0445*scale}
+ 434.1n {-0.044*scale} 439n {-0.044*scale} 439.1n {-0.0435*scale} 444n {-0.0435*scale}
+ 444.1n {-0.043*scale} 449n {-0.043*scale} 449.1n {-0.0425*scale} 454n {-0.0425*scale}
+ 454.1n {-0.042*scale} 459n {-0.042*scale} 459.1n {-0.0415*scale} 464n {-0.0415*scale}
+ 464.1n {-0.041*scale} 469n {-0.041*scale} 469.1n {-0.0405*scale} 474n {-0.0405*scale}
+ 474.1n {-0.04*scale} 479n {-0.04*scale} 479.1n {-0.0395*scale} 484n {-0.0395*scale}
+ 484.1n {-0.039*scale} 489n {-0.039*scale} 489.1n {-0.0385*scale} 494n {-0.0385*scale}
+ 494.1n {-0.038*scale} 499n {-0.038*scale} 499.1n {-0.0375*scale} 504n {-0.0375*scale}
+ 504.1n {-0.037*scale} 509n {-0.037*scale} 509.1n {-0.0365*scale} 514n {-0.0365*scale}
+ 514.1n {-0.036*scale} 519n {-0.036*scale} 519.1n {-0.0355*scale} 524n {-0.0355*scale}
+ 524.1n {-0.035*scale} 529n {-0.035*scale} 529.1n {-0.0345*scale} 534n {-0.0345*scale}
+ 534.1n {-0.034*scale} 539n {-0.034*scale} 539.1n {-0.0335*scale} 544n {-0.0335*scale}
+ 544.1n {-0.033*scale} 549n {-0.033*scale} 549.1n {-0.0325*scale} 554n {-0.0325*scale}
+ 554.1n {-0.032*scale} 559n {-0.032*scale} 559.1n {-0.0315*scale} 564n {-0.0315*scale}
+ 564.1n {-0.031*scale} 569n {-0.031*scale} 569.1n {-0.0305*scale} 574n {-0.0305*scale}
+ 574.1n {-0.03*scale} 579n {-0.03*scale} 579.1n {-0.0295*scale} 584n {-0.0295*scale}
+ 584.1n {-0.029*scale} 589n {-0.029*scale} 589.1n {-0.0285*scale} 594n {-0.0285*scale}
+ 594.1n {-0.028*scale} 599n {-0.028*scale} 599.1n {-0.0275*scale} 604n {-0.0275*scale}
+ 604.1n {-0.027*scale} 609n {-0.027*scale} 609.1n {-0.0265*scale} 614n {-0.0265*scale}
+ 614.1n {-0.026*scale} 619n {-0.026*scale} 619.1n {-0.0255*scale} 624n {-0.0255*scale}
+ 624.1n {-0.025*scale} 629n {-0.025*scale} 629.1n {-0.0245*scale} 634n {-0.0245*scale}
+ 634.1n {-0.024*scale} 639n {-0.024*scale} 639.1n {-0.0235*scale} 644n {-0.0235*scale}
+ 644.1n {-0.023*scale} 649n {-0.023*scale} 649.1n {-0.0225*scale} 654n {-0.0225*scale}
+ 654.1n {-0.022*scale} 659n {-0.022*scale} 659.1n {-0.0215*scale} 664n {-0.0215*scale}
+ 664.1n {-0.021*scale} 669n {-0.021*scale} 669.1n {-0.0205*scale} 674n {-0.0205*scale}
+ 674.1n {-0.02*scale} 679n {-0.02*scale} 679.1n {-0.0195*scale} 684n {-0.0195*scale}
+ 684.1n {-0.019*scale} 689n {-0.019*scale} 689.1n {-0.0185*scale} 694n {-0.0185*scale}
+ 694.1n {-0.018*scale} 699n {-0.018*scale} 699.1n {-0.0175*scale} 704n {-0.0175*scale}
+ 704.1n {-0.017*scale} 709n {-0.017*scale} 709.1n {-0.0165*scale} 714n {-0.0165*scale}
+ 714.1n {-0.016*scale} 719n {-0.016*scale} 719.1n {-0.0155*scale} 724n {-0.0155*scale}
+ 724.1n {-0.015*scale} 729n {-0.015*scale} 729.1n {-0.0145*scale} 734n {-0.0145*scale}
+ 734.1n {-0.014*scale} 739n {-0.014*scale} 739.1n {-0.0135*scale} 744n {-0.0135*scale}
+ 744.1n {-0.013*scale} 749n {-0.013*scale} 749.1n {-0.0125*scale} 754n {-0.0125*scale}
+ 754.1n {-0.012*scale} 759n {-0.012*scale} 759.1n {-0.0115*scale} 764n {-0.0115*scale}
+ 764.1n {-0.011*scale} 769n {-0.011*scale} 769.1n {-0.0105*scale} 774n {-0.0105*scale}
+ 774.1n {-0.01*scale} 779n {-0.01*scale} 779.1n {-0.0095*scale} 784n {-0.0095*scale}
+ 784.1n {-0.009*scale} 789n {-0.009*scale} 789.1n {-0.0085*scale} 794n {-0.0085*scale}
+ 794.1n {-0.008*scale} 799n {-0.008*scale} 799.1n {-0.0075*scale} 804n {-0.0075*scale}
+ 804.1n {-0.007*scale} 809n {-0.007*scale} 809.1n {-0.0065*scale} 814n {-0.0065*scale}
+ 814.1n {-0.006*scale} 819n {-0.006*scale} 819.1n {-0.0055*scale} 824n {-0.0055*scale}
+ 824.1n {-0.005*scale} 829n {-0.005*scale} 829.1n {0.005*scale} 834n {0.005*scale}
+ 834.1n {0.0055*scale} 839n {0.0055*scale} 839.1n {0.006*scale} 844n {0.006*scale}
+ 844.1n {0.0065*scale} 849n {0.0065*scale} 849.1n {0.007*scale} 854n {0.007*scale}
+ 854.1n {0.0075*scale} 859n {0.0075*scale} 859.1n {0.008*scale} 864n {0.008*scale}
+ 864.1n {0.0085*scale} 869n {0.0085*scale} 869.1n {0.009*scale} 874n {0.009*scale}
+ 874.1n {0.0095*scale} 879n {0.0095*scale} 879.1n {0.01*scale} 884n {0.01*scale}
+ 884.1n {0.0105*scale} 889n {0.0105*scale} 889.1n {0.011*scale} 894n {0.011*scale}
+ 894.1n {0.0115*scale} 899n {0.0115*scale} 899.1n {0.012*scale} 904n {0.012*scale}
+ 904.1n {0.0125*scale} 909n {0.0125*scale} 909.1n {0.013*scale} 914n {0.013*scale}
+ 914.1n {0.0135*scale} 919n {0.0135*scale} 919.1n {0.014*scale} 924n {0.014*scale}
+ 924.1n {0.0145*scale} 929n {0.0145*scale} 929.1n {0.015*scale} 934n {0.015*scale}
+ 934.1n {0.0155*scale} 939n {0.0155*scale} 939.1n {0.016*scale} 944n {0.016*scale}
+ 944.1n {0.0165*scale} 949n {0.0165*scale} 949.1n {0.017*scale} 954n {0.017*scale}
+ 954.1n {0.0175*scale} 959n {0.0175*scale} 959.1n {0.018*scale} 964n {0.018*scale}
+ 964.1n {0.0185*scale} 969n {0.0185*scale} 969.1n {0.019*scale} 974n {0.019*scale}
+ 974.1n {0.0195*scale} 979n {0.0195*scale} 979.1n {0.02*scale} 984n {0.02*scale}
+ 984.1n {0.0205*scale} 989n {0.0205*scale} 989.1n {0.021*scale} 994n {0.021*scale}
+ 994.1n {0.0215*scale} 999n {0.0215*scale} 999.1n {0.022*scale} 1004n {0.022*scale}
+ 1004n {0.0225*scale} 1009n {0.0225*scale} 1009n {0.023*scale} 1014n {0.023*scale}
+ 1014n {0.0235*scale} 1019n {0.0235*scale} 1019n {0.024*scale} 1024n {0.024*scale}
+ 1024n {0.0245*scale} 1029n {0.0245*scale} 1029n {0.025*scale} 1034n {0.025*scale}
+ 1034n {0.0255*scale} 1039n {0.0255*scale} 1039n {0.026*scale} 1044n {0.026*scale}
+ 1044n {0.0265*scale} 1049n {0.0265*scale} 1049n {0.027*scale} 1054n {0.027*scale}
+ 1054n {0.0275*scale} 1059n {0.0275*scale} 1059n {0.028*scale} 1064n {0.028*scale}
+ 1064n {0.0285*scale} 1069n {0.0285*scale} 1069n {0.029*scale} 1074n {0.029*scale}
+ 1074n {0.0295*scale} 1079n {0.0295*scale} 1079n {0.03*scale} 1084n {0.03*scale}
+ 1084n {0.0305*scale} 1089n {0.0305*scale} 1089n {0.031*scale} 1094n {0.031*scale}
+ 1094n {0.0315*scale} 1099n {0.0315*scale} 1099n {0.032*scale} 1104n {0.032*scale}
+ 1104n {0.0325*scale} 1109n {0.0325*scale} 1109n {0.033*scale} 1114n {0.033*scale}
+ 1114n {0.0335*scale} 1119n {0.0335*scale} 1119n {0.034*scale} 1124n {0.034*scale}
+ 1124n {0.0345*scale} 1129n {0.0345*scale} 1129n {0.035*scale} 1134n {0.035*scale}
+ 1134n {0.0355*scale} 1139n {0.0355*scale} 1139n {0.036*scale} 1144n {0.036*scale}
+ 1144n {0.0365*scale} 1149n {0.0365*scale} 1149n {0.037*scale} 1154n {0.037*scale}
+ 1154n {0.0375*scale} 1159n {0.0375*scale} 1159n {0.038*scale} 1164n {0.038*scale}
+ 1164n {0.0385*scale} 1169n {0.0385*scale} 1169n {0.039*scale} 1174n {0.039*scale}
+ 1174n {0.0395*scale} 1179n {0.0395*scale} 1179n {0.04*scale} 1184n {0.04*scale}
+ 1184n {0.0405*scale} 1189n {0.0405*scale} 1189n {0.041*scale} 1194n {0.041*scale}
+ 1194n {0.0415*scale} 1199n {0.0415*scale} 1199n {0.042*scale} 1204n {0.042*scale}
+ 1204n {0.0425*scale} 1209n {0.0425*scale} 1209n {0.043*scale} 1214n {0.043*scale}
+ 1214n {0.0435*scale} 1219n {0.0435*scale} 1219n {0.044*scale} 1224n {0.044*scale}
+ 1224n {0.0445*scale} 1229n {0.0445*scale} 1229n {0.045*scale} 1234n {0.045*scale}
+ 1234n {0.305*scale} 1239n {0.305*scale} 1239n {0.3055*scale} 1244n {0.3055*scale}
+ 1244n {0.306*scale} 1249n {0.306*scale} 1249n {0.3065*scale} 1254n {0.3065*scale}
+ 1254n {0.307*scale} 1259n {0.307*scale} 1259n {0.3075*scale} 1264n {0.3075*scale}
+ 1264n {0.308*scale} 1269n {0.308*scale} 1269n {0.3085*scale} 1274n {0.3085*scale}
+ 1274n {0.309*scale} 1279n {0.309*scale} 1279n {0.3095*scale} 1284n {0.3095*scale}
+ 1284n {0.31*scale} 1289n {0.31*scale} 1289n {0.3105*scale} 1294n {0.3105*scale}
+ 1294n {0.311*scale} 1299n {0.311*scale} 1299n {0.3115*scale} 1304n {0.3115*scale}
+ 1304n {0.312*scale} 1309n {0.312*scale} 1309n {0.3125*scale} 1314n {0.3125*scale}
+ 1314n {0.313*scale} 1319n {0.313*scale} 1319n {0.3135*scale} 1324n {0.3135*scale}
+ 1324n {0.314*scale} 1329n {0.314*scale} 1329n {0.3145*scale} 1334n {0.3145*scale}
+ 1334n {0.315*scale} 1339n {0.315*scale} 1339n {0.3155*scale} 1344n {0.3155*scale}
+ 1344n {0.316*scale} 1349n {0.316*scale} 1349n {0.3165*scale} 1354n {0.3165*scale}
+ 1354n {0.317*scale} 1359n {0.317*scale} 1359n {0.3175*scale} 1364n {0.3175*scale}
+ 1364n {0.318*scale} 1369n {0.318*scale} 1369n {0.3185*scale} 1374n {0.3185*scale}
+ 1374n {0.319*scale} 1379n {0.319*scale} 1379n {0.3195*scale} 1384n {0.3195*scale}
+ 1384n {0.32*scale} 1389n {0.32*scale} 1389n {0.3205*scale} 1394n {0.3205*scale}
+ 1394n {0.321*scale} 1399n {0.321*scale} 1399n {0.3215*scale} 1404n {0.3215*scale}
+ 1404n {0.322*scale} 1409n {0.322*scale} 1409n {0.3225*scale} 1414n {0.3225*scale}
+ 1414n {0.323*scale} 1419n {0.323*scale} 1419n {0.3235*scale} 1424n {0.3235*scale}
+ 1424n {0.324*scale} 1429n {0.324*scale} 1429n {0.3245*scale} 1434n {0.3245*scale}
+ 1434n {0.325*scale} 1439n {0.325*scale} 1439n {0.3255*scale} 1444n {0.3255*scale}
+ 1444n {0.326*scale} 1449n {0.326*scale} 1449n {0.3265*scale} 1454n {0.3265*scale}
+ 1454n {0.327*scale} 1459n {0.327*scale} 1459n {0.3275*scale} 1464n {0.3275*scale}
+ 1464n {0.328*scale} 1469n {0.328*scale} 1469n {0.3285*scale} 1474n {0.3285*scale}
+ 1474n {0.329*scale} 1479n {0.329*scale} 1479n {0.3295*scale} 1484n {0.3295*scale}
+ 1484n {0.33*scale} 1489n {0.33*scale} 1489n {0.3305*scale} 1494n {0.3305*scale}
+ 1494n {0.331*scale} 1499n {0.331*scale} 1499n {0.3315*scale} 1504n {0.3315*scale}
+ 1504n {0.332*scale} 1509n {0.332*scale} 1509n {0.3325*scale} 1514n {0.3325*scale}
+ 1514n {0.333*scale} 1519n {0.333*scale} 1519n {0.3335*scale} 1524n {0.3335*scale}
+ 1524n {0.334*scale} 1529n {0.334*scale} 1529n {0.3345*scale} 1534n {0.3345*scale}
+ 1534n {0.335*scale} 1539n {0.335*scale} 1539n {0.3355*scale} 1544n {0.3355*scale}
+ 1544n {0.336*scale} 1549n {0.336*scale} 1549n {0.3365*scale} 1554n {0.3365*scale}
+ 1554n {0.337*scale} 1559n {0.337*scale} 1559n {0.3375*scale} 1564n {0.3375*scale}
+ 1564n {0.338*scale} 1569n {0.338*scale} 1569n {0.3385*scale} 1574n {0.3385*scale}
+ 1574n {0.339*scale} 1579n {0.339*scale} 1579n {0.3395*scale} 1584n {0.3395*scale}
+ 1584n {0.34*scale} 1589n {0.34*scale} 1589n {0.3405*scale} 1594n {0.3405*scale}
+ 1594n {0.341*scale} 1599n {0.341*scale} 1599n {0.3415*scale} 1604n {0.3415*scale}
+ 1604n {0.342*scale} 1609n {0.342*scale} 1609n {0.3425*scale} 1614n {0.3425*scale}
+ 1614n {0.343*scale} 1619n {0.343*scale} 1619n {0.3435*scale} 1624n {0.3435*scale}
+ 1624n {0.344*scale} 1629n {0.344*scale} 1629n {0.3445*scale} 1634n {0.3445*scale}
+ 1634n {0.345*scale} 1639n {0.345*scale} 1639n {0.35*scale} 1644n {0.35*scale} 1644n {0.35*scale} )
valtp alternate_p step_p pulse({-overdrive/2} {overdrive/2} 4n 100p 100p 4.9n 10n)
vshiftp drive_p alternate_p {shift/2}
vcmn common_n 0 0.9
vstepn step_n common_n
+ pwl( 0n {--0.35*scale} 4n {--0.35*scale} 4.1n {--0.35*scale} 9n {--0.35*scale}
+ 9.1n {--0.35*scale} 14n {--0.35*scale} 14.1n {--0.35*scale} 19n {--0.35*scale}
+ 19.1n {--0.345*scale} 24n {--0.345*scale} 24.1n {--0.3445*scale} 29n {--0.3445*scale}
+ 29.1n {--0.344*scale} 34n {--0.344*scale} 34.1n {--0.3435*scale} 39n {--0.3435*scale}
+ 39.1n {--0.343*scale} 44n {--0.343*scale} 44.1n {--0.3425*scale} 49n {--0.3425*scale}
+ 49.1n {--0.342*scale} 54n {--0.342*scale} 54.1n {--0.3415*scale} 59n {--0.3415*scale}
+ 59.1n {--0.341*scale} 64n {--0.341*scale} 64.1n {--0.3405*scale} 69n {--0.3405*scale}
+ 69.1n {--0.34*scale} 74n {--0.34*scale} 74.1n {--0.3395*scale} 79n {--0.3395*scale}
+ 79.1n {--0.339*scale} 84n {--0.339*scale} 84.1n {--0.3385*scale} 89n {--0.3385*scale}
+ 89.1n {--0.338*scale} 94n {--0.338*scale} 94.1n {--0.3375*scale} 99n {--0.3375*scale}
+ 99.1n {--0.337*scale} 104n {--0.337*scale} 104.1n {--0.3365*scale} 109n {--0.3365*scale}
+ 109.1n {--0.336*scale} 114n {--0.336*scale} 114.1n {--0.3355*scale} 119n {--0.3355*scale}
+ 119.1n {--0.335*scale} 124n {--0.335*scale} 124.1n {--0.3345*scale} 129n {--0.3345*scale}
+ 129.1n {--0.334*scale} 134n {--0.334*scale} 134.1n {--0.3335*scale} 139n {--0.3335*scale}
+ 139.1n {--0.333*scale} 144n {--0.333*scale} 144.1n {--0.3325*scale} 149n {--0.3325*scale}
+ 149.1n {--0.332*scale} 154n {--0.332*scale} 154.1n {--0.3315*scale} 159n {--0.3315*scale}
+ 159.1n {--0.331*scale} 164n {--0.331*scale} 164.1n {--0.3305*scale} 169n {--0.3305*scale}
+ 169.1n {--0.33*scale} 174n {--0.33*scale} 174.1n {--0.3295*scale} 179n {--0.3295*scale}
+ 179.1n {--0.329*scale} 184n {--0.329*scale} 184.1n {--0.3285*scale} 189n {--0.3285*scale}
+ 189.1n {--0.328*scale} 194n {--0.328*scale} 194.1n {--0.3275*scale} 199n {--0.3275*scale}
+ 199.1n {--0.327*scale} 204n {--0.327*scale} 204.1n {--0.3265*scale} 209n {--0.3265*scale}
+ 209.1n {--0.326*scale} 214n {--0.326*scale} 214.1n {--0.3255*scale} 219n {--0.3255*scale}
+ 219.1n {--0.325*scale} 224n {--0.325*scale} 224.1n {--0.3245*scale} 229n {--0.3245*scale}
+ 229.1n {--0.324*scale} 234n {--0.324*scale} 234.1n {--0.3235*scale} 239n {--0.3235*scale}
+ 239.1n {--0.323*scale} 244n {--0.323*scale} 244.1n {--0.3225*scale} 249n {--0.3225*scale}
+ 249.1n {--0.322*scale} 254n {--0.322*scale} 254.1n {--0.3215*scale} 259n {--0.3215*scale}
+ 259.1n {--0.321*scale} 264n {--0.321*scale} 264.1n {--0.3205*scale} 269n {--0.3205*scale}
+ 269.1n {--0.32*scale} 274n {--0.32*scale} 274.1n {--0.3195*scale} 279n {--0.3195*scale}
+ 279.1n {--0.319*scale} 284n {--0.319*scale} 284.1n {--0.3185*scale} 289n {--0.3185*scale}
+ 289.1n {--0.318*scale} 294n {--0.318*scale} 294.1n {--0.3175*scale} 299n {--0.3175*scale}
+ 299.1n {--0.317*scale} 304n {--0.317*scale} 304.1n {--0.3165*scale} 309n {--0.3165*scale}
+ 309.1n {--0.316*scale} 314n {--0.316*scale} 314.1n {--0.3155*scale} 319n {--0.3155*scale}
+ 319.1n {--0.315*scale} 324n {--0.315*scale} 324.1n {--0.3145*scale} 329n {--0.3145*scale}
+ 329.1n {--0.314*scale} 334n {--0.314*scale} 334.1n {--0.3135*scale} 339n {--0.3135*scale}
+ 339.1n {--0.313*scale} 344n {--0.313*scale} 344.1n {--0.3125*scale} 349n {--0.3125*scale}
+ 349.1n {--0.312*scale} 354n {--0.312*scale} 354.1n {--0.3115*scale} 359n {--0.3115*scale}
+ 359.1n {--0.311*scale} 364n {--0.311*scale} 364.1n {--0.3105*scale} 369n {--0.3105*scale}
+ 369.1n {--0.31*scale} 374n {--0.31*scale} 374.1n {--0.3095*scale} 379n {--0.3095*scale}
+ 379.1n {--0.309*scale} 384n {--0.309*scale} 384.1n {--0.3085*scale} 389n {--0.3085*scale}
+ 389.1n {--0.308*scale} 394n {--0.308*scale} 394.1n {--0.3075*scale} 399n {--0.3075*scale}
+ 399.1n {--0.307*scale} 404n {--0.307*scale} 404.1n {--0.3065*scale} 409n {--0.3065*scale}
+ 409.1n {--0.306*scale} 414n {--0.306*scale} 414.1n {--0.3055*scale} 419n {--0.3055*scale}
+ 419.1n {--0.305*scale} 424n {--0.305*scale} 424.1n {--0.045*scale} 429n {--0.045*scale}
+ 429.1n {--0.0445*scale} 434n {--0.0445*scale} 434.1n {--0.044*scale} 439n {--0.044*scale}
+ 439.1n {--0.0435*scale} 444n {--0.0435*scale} 444.1n {--0.043*scale} 449n {--0.043*scale}
+ 449.1n {--0.0425*scale} 454n {--0.0425*scale} 454.1n {--0.042*scale} 459n {--0.042*scale}
+ 459.1n {--0.0415*scale} 464n {--0.0415*scale} 464.1n {--0.041*scale} 469n {--0.041*scale}
+ 469.1n {--0.0405*scale} 474n {--0.0405*scale} 474.1n {--0.04*scale} 479n {--0.04*scale}
+ 479.1n {--0.0395*scale} 484n {--0.0395*scale} 484.1n {--0.039*scale} 489n {--0.039*scale}
+ 489.1n {--0.0385*scale} 494n {--0.0385*scale} 494.1n {--0.038*scale} 499n {--0.038*scale}
+ 499.1n {--0.0375*scale} 504n {--0.0375*scale} 504.1n {--0.037*scale} 509n {--0.037*scale}
+ 509.1n {--0.0365*scale} 514n {--0.0365*scale} 514.1n {--0.036*scale} 519n {--0.036*scale}
+ 519.1n {--0.0355*scale} 524n {--0.0355*scale} 524.1n {--0.035*scale} 529n {--0.035*scale}
+ 529.1n {--0.0345*scale} 534n {--0.0345*scale} 534.1n {--0.034*scale} 539n {--0.034*scale}
+ 539.1n {--0.0335*scale} 544n {--0.0335*scale} 544.1n {--0.033*scale} 549n {--0.033*scale}
+ 549.1n {--0.0325*scale} 554n {--0.0325*scale} 554.1n {--0.032*scale} 559n {--0.032*scale}
+ 559.1n {--0.0315*scale} 564n {--0.0315*scale} 564.1n {--0.031*scale} 569n {--0.031*scale}
+ 569.1n {--0.0305*scale} 574n {--0.0305*scale} 574.1n {--0.03*scale} 579n {--0.03*scale}
+ 579.1n {--0.0295*scale} 584n {--0.0295*scale} 584.1n {--0.029*scale} 589n {--0.029*scale}
+ 589.1n {--0.0285*scale} 594n {--0.0285*scale} 594.1n {--0.028*scale} 599n {--0.028*scale}
+ 599.1n {--0.0275*scale} 604n {--0.0275*scale} 604.1n {--0.027*scale} 609n {--0.027*scale}
+ 609.1n {--0.0265*scale} 614n {--0.0265*scale} 614.1n {--0.026*scale} 619n {--0.026*scale}
+ 619.1n {--0.0255*scale} 624n {--0.0255*scale} 624.1n {--0.025*scale} 629n {--0.025*scale}
+ 629.1n {--0.0245*scale} 634n {--0.0245*scale} 634.1n {--0.024*scale} 639n {--0.024*scale}
+ 639.1n {--0.0235*scale} 644n {--0.0235*scale} 644.1n {--0.023*scale} 649n {--0.023*scale}
+ 649.1n {--0.0225*scale} 654n {--0.0225*scale} 654.1n {--0.022*scale} 659n {--0.022*scale}
+ 659.1n {--0.0215*scale} 664n {--0.0215*scale} 664.1n {--0.021*scale} 669n {--0.021*scale}
+ 669.1n {--0.0205*scale} 674n {--0.0205*scale} 674.1n {--0.02*scale} 679n {--0.02*scale}
+ 679.1n {--0.0195*scale} 684n {--0.0195*scale} 684.1n {--0.019*scale} 689n {--0.019*scale}
+ 689.1n {--0.0185*scale} 694n {--0.0185*scale} 694.1n {--0.018*scale} 699n {--0.018*scale}
+ 699.1n {--0.0175*scale} 704n {--0.0175*scale} 704.1n {--0.017*scale} 709n {--0.017*scale}
+ 709.1n {--0.0165*scale} 714n {--0.0165*scale} 714.1n {--0.016*scale} 719n {--0.016*scale}
+ 719.1n {--0.0155*scale} 724n {--0.0155*scale} 724.1n {--0.015*scale} 729n {--0.015*scale}
+ 729.1n {--0.0145*scale} 734n {--0.0145*scale} 734.1n {--0.014*scale} 739n {--0.014*scale}
+ 739.1n {--0.0135*scale} 744n {--0.0135*scale} 744.1n {--0.013*scale} 749n {--0.013*scale}
+ 749.1n {--0.0125*scale} 754n {--0.0125*scale} 754.1n {--0.012*scale} 759n {--0.012*scale}
+ 759.1n {--0.0115*scale} 764n {--0.0115*scale} 764.1n {--0.011*scale} 769n {--0.011*scale}
+ 769.1n {--0.0105*scale} 774n {--0.0105*scale} 774.1n {--0.01*scale} 779n {--0.01*scale}
+ 779.1n {--0.0095*scale} 784n {--0.0095*scale} 784.1n {--0.009*scale} 789n {--0.009*scale}
+ 789.1n {--0.0085*scale} 794n {--0.0085*scale} 794.1n {--0.008*scale} 799n {--0.008*scale}
+ 799.1n {--0.0075*scale} 804n {--0.0075*scale} 804.1n {--0.007*scale} 809n {--0.007*scale}
+ 809.1n {--0.0065*scale} 814n {--0.0065*scale} 814.1n {--0.006*scale} 819n {--0.006*scale}
+ 819.1n {--0.0055*scale} 824n {--0.0055*scale} 824.1n {--0.005*scale} 829n {--0.005*scale}
+ 829.1n {-0.005*scale} 834n {-0.005*scale} 834.1n {-0.0055*scale} 839n {-0.0055*scale}
+ 839.1n {-0.006*scale} 844n {-0.006*scale} 844.1n {-0.0065*scale} 849n {-0.0065*scale}
+ 849.1n {-0.007*scale} 854n {-0.007*scale} 854.1n {-0.0075*scale} 859n {-0.0075*scale}
+ 859.1n {-0.008*scale} 864n {-0.008*scale} 864.1n {-0.0085*scale} 869n {-0.0085*scale}
+ 869.1n {-0.009*scale} 874n {-0.009*scale} 874.1n {-0.0095*scale} 879n {-0.0095*scale}
+ 879.1n {-0.01*scale} 884n {-0.01*scale} 884.1n {-0.0105*scale} 889n {-0.0105*scale}
+ 889.1n {-0.011*scale} 894n {-0.011*scale} 894.1n {-0.0115*scale} 899n {-0.0115*scale}
+ 899.1n {-0.012*scale} 904n {-0.012*scale} 904.1n {-0.0125*scale} 909n {-0.0125*scale}
+ 909.1n {-0.013*scale} 914n {-0.013*scale} 914.1n {-0.0135*scale} 919n {-0.0135*scale}
+ 919.1n {-0.014*scale} 924n {-0.014*scale} 924.1n {-0.0145*scale} 929n {-0.0145*scale}
+ 929.1n {-0.015*scale} 934n {-0.015*scale} 934.1n {-0.0155*scale} 939n {-0.0155*scale}
+ 939.1n {-0.016*scale} 944n {-0.016*scale} 944.1n {-0.0165*scale} 949n {-0.0165*scale}
+ 949.1n {-0.017*scale} 954n {-0.017*scale} 954.1n {-0.0175*scale} 959n {-0.0175*scale}
+ 959.1n {-0.018*scale} 964n {-0.018*scale} 964.1n {-0.0185*scale} 969n {-0.0185*scale}
+ 969.1n {-0.019*scale} 974n {-0.019*scale} 974.1n {-0.0195*scale} 979n {-0.0195*scale}
+ 979.1n {-0.02*scale} 984n {-0.02*scale} 984.1n {-0.0205*scale} 989n {-0.0205*scale}
+ 989.1n {-0.021*scale} 994n {-0.021*scale} 994.1n {-0.0215*scale} 999n {-0.0215*scale}
+ 999.1n {-0.022*scale} 1004n {-0.022*scale} 1004n {-0.0225*scale} 1009n {-0.0225*scale}
+ 1009n {-0.023*scale} 1014n {-0.023*scale} 1014n {-0.0235*scale} 1019n {-0.0235*scale}
+ 1019n {-0.024*scale} 1024n {-0.024*scale} 1024n {-0.0245*scale} 1029n {-0.0245*scale}
+ 1029n {-0.025*scale} 1034n {-0.025*scale} 1034n {-0.0255*scale} 1039n {-0.0255*scale}
+ 1039n {-0.026*scale} 1044n {-0.026*scale} 1044n {-0.0265*scale} 1049n {-0.0265*scale}
+ 1049n {-0.027*scale} 1054n {-0.027*scale} 1054n {-0.0275*scale} 1059n {-0.0275*scale}
+ 1059n {-0.028*scale} 1064n {-0.028*scale} 1064n {-0.0285*scale} 1069n {-0.0285*scale}
+ 1069n {-0.029*scale} 1074n {-0.029*scale} 1074n {-0.0295*scale} 1079n {-0.0295*scale}
+ 1079n {-0.03*scale} 1084n {-0.03*scale} 1084n {-0.0305*scale} 1089n {-0.0305*scale}
+ 1089n {-0.031*scale} 1094n {-0.031*scale} 1094n {-0.0315*scale} 1099n {-0.0315*scale}
+ 1099n {-0.032*scale} 1104n {-0.032*scale} 1104n {-0.0325*scale} 1109n {-0.0325*scale}
+ 1109n {-0.033*scale} 1114n {-0.033*scale} 1114n {-0.0335*scale} 1119n {-0.0335*scale}
+ 1119n {-0.034*scale} 1124n {-0.034*scale} 1124n {-0.0345*scale} 1129n {-0.0345*scale}
+ 1129n {-0.035*scale} 1134n {-0.035*scale} 1134n {-0.0355*scale} 1139n {-0.0355*scale}
+ 1139n {-0.036*scale} 1144n {-0.036*scale} 1144n {-0.0365*scale} 1149n {-0.0365*scale}
+ 1149n {-0.037*scale} 1154n {-0.037*scale} 1154n {-0.0375*scale} 1159n {-0.0375*scale}
+ 1159n {-0.038*scale} 1164n {-0.038*scale} 1164n {-0.0385*scale} 1169n {-0.0385*scale}
+ 1169n {-0.039*scale} 1174n {-0.039*scale} 1174n {-0.0395*scale} 1179n {-0.0395*scale}
+ 1179n {-0.04*scale} 1184n {-0.04*scale} 1184n {-0.0405*scale} 1189n {-0.0405*scale}
+ 1189n {-0.041*scale} 1194n {-0.041*scale} 1194n {-0.0415*scale} 1199n {-0.0415*scale}
+ 1199n {-0.042*scale} 1204n {-0.042*scale} 1204n {-0.0425*scale} 1209n {-0.0425*scale}
+ 1209n {-0.043*scale} 1214n {-0.043*scale} 1214n {-0.0435*scale} 1219n {-0.0435*scale}
+ 1219n {-0.044*scale} 1224n {-0.044*scale} 1224n {-0.0445*scale} 1229n {-0.0445*scale}
+ 1229n {-0.045*scale} 1234n {-0.045*scale} 1234n {-0.305*scale} 1239n {-0.305*scale}
+ 1239n {-0.3055*scale} 1244n {-0.3055*scale} 1244n {-0.306*scale} 1249n {-0.306*scale}
+ 1249n {-0.3065*scale} 1254n {-0.3065*scale} 1254n {-0.307*scale} 1259n {-0.307*scale}
+ 1259n {-0.3075*scale} 1264n {-0.3075*scale} 1264n {-0.308*scale} 1269n {-0.308*scale}
+ 1269n {-0.3085*scale} 1274n {-0.3085*scale} 1274n {-0.309*scale} 1279n {-0.309*scale}
+ 1279n {-0.3095*scale} 1284n {-0.3095*scale} 1284n {-0.31*scale} 1289n {-0.31*scale}
+ 1289n {-0.3105*scale} 1294n {-0.3105*scale} 1294n {-0.311*scale} 1299n {-0.311*scale}
+ 1299n {-0.3115*scale} 1304n {-0.3115*scale} 1304n {-0.312*scale} 1309n {-0.312*scale}
+ 1309n {-0.3125*scale} 1314n {-0.3125*scale} 1314n {-0.313*scale} 1319n {-0.313*scale}
+ 1319n {-0.3135*scale} 1324n {-0.3135*scale} 1324n {-0.314*scale} 1329n {-0.314*scale}
+ 1329n {-0.3145*scale} 1334n {-0.3145*scale} 1334n {-0.315*scale} 1339n {-0.315*scale}
+ 1339n {-0.3155*scale} 1344n {-0.3155*scale} 1344n {-0.316*scale} 1349n {-0.316*scale}
+ 1349n {-0.3165*scale} 1354n {-0.3165*scale} 1354n {-0.317*scale} 1359n {-0.317*scale}
+ 1359n {-0.3175*scale} 1364n {-0.3175*scale} 1364n {-0.318*scale} 1369n {-0.318*scale}
+ 1369n {-0.3185*scale} 1374n {-0.3185*scale} 1374n {-0.319*scale} 1379n {-0.319*scale}
+ 1379n {-0.3195*scale} 1384n {-0.3195*scale} 1384n {-0.32*scale} 1389n {-0.32*scale}
+ 1389n {-0.3205*scale} 1394n {-0.3205*scale} 1394n {-0.321*scale} 1399n {-0.321*scale}
+ 1399n {-0.3215*scale} 1404n {-0.3215*scale} 1404n {-0.322*scale} 1409n {-0.322*scale}
+ 1409n {-0.3225*scale} 1414n {-0.3225*scale} 1414n {-0.323*scale} 1419n {-0.323*scale}
+ 1419n {-0.3235*scale} 1424n {-0.3235*scale} 1424n {-0.324*scale} 1429n {-0.324*scale}
+ 1429n {-0.3245*scale} 1434n {-0.3245*scale} 1434n {-0.325*scale} 1439n {-0.325*scale}
+ 1439n {-0.3255*scale} 1444n {-0.3255*scale} 1444n {-0.326*scale} 1449n {-0.326*scale}
+ 1449n {-0.3265*scale} 1454n {-0.3265*scale} 1454n {-0.327*scale} 1459n {-0.327*scale}
+ 1459n {-0.3275*scale} 1464n {-0.3275*scale} 1464n {-0.328*scale} 1469n {-0.328*scale}
+ 1469n {-0.3285*scale} 1474n {-0.3285*scale} 1474n {-0.329*scale} 1479n {-0.329*scale}
+ 1479n {-0.3295*scale} 1484n {-0.3295*scale} 1484n {-0.33*scale} 1489n {-0.33*scale}
+ 1489n {-0.3305*scale} 1494n {-0.3305*scale} 1494n {-0.331*scale} 1499n {-0.331*scale}
+ 1499n {-0.3315*scale} 1504n {-0.3315*scale} 1504n {-0.332*scale} 1509n {-0.332*scale}
+ 1509n {-0.3325*scale} 1514n {-0.3325*scale} 1514n {-0.333*scale} 1519n {-0.333*scale}
+ 1519n {-0.3335*scale} 1524n {-0.3335*scale} 1524n {-0.334*scale} 1529n {-0.334*scale}
+ 1529n {-0.3345*scale} 1534n {-0.3345*scale} 1534n {-0.335*scale} 1539n {-0.335*scale}
+ 1539n {-0.3355*scale} 1544n {-0.3355*scale} 1544n {-0.336*scale} 1549n {-0.336*scale}
+ 1549n {-0.3365*scale} 1554n {-0.3365*scale} 1554n {-0.337*scale} 1559n {-0.337*scale}
+ 1559n {-0.3375*scale} 1564n {-0.3375*scale} 1564n {-0.338*scale} 1569n {-0.338*scale}
+ 1569n {-0.3385*scale} 1574n {-0.3385*scale} 1574n {-0.339*scale} 1579n {-0.339*scale}
+ 1579n {-0.3395*scale} 1584n {-0.3395*scale} 1584n {-0.34*scale} 1589n {-0.34*scale}
+ 1589n {-0.3405*scale} 1594n {-0.3405*scale} 1594n {-0.341*scale} 1599n {-0.341*scale}
+ 1599n {-0.3415*scale} 1604n {-0.3415*scale} 1604n {-0.342*scale} 1609n {-0.342*scale}
+ 1609n {-0.3425*scale} 1614n {-0.3425*scale} 1614n {-0.343*scale} 1619n {-0.343*scale}
+ 1619n {-0.3435*scale} 1624n {-0.3435*scale} 1624n {-0.344*scale} 1629n {-0.344*scale}
+ 1629n {-0.3445*scale} 1634n {-0.3445*scale} 1634n {-0.345*scale} 1639n {-0.345*scale}
+ 1639n {-0.35*scale} 1644n {-0.35*scale} 1644n {-0.35*scale} )
valtn alternate_n step_n pulse({overdrive/2} {-overdrive/2} 4n 100p 100p 4.9n 10n)
vshiftn drive_n alternate_n {-shift/2}
rsp drive_p sp 100
rsn drive_n sn 100
rrp drive_p rp 100
rrn drive_n rn 100

* controls through a driver impedance
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clk_source clk 100
vsel sel_source 0 {selected}
rsel sel_source sel 100
vselb selb_source 0 {vdd-selected}
rselb selb_source selb 100

xdut vdd vss vrefp vrefn sp sn rp rn sel selb clk
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b
+ tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 sub_adc

* sha_dac gate load estimate
cload1 t1 vss 5f
cloadb1 t1b vss 5f
cload2 t2 vss 5f
cloadb2 t2b vss 5f
cload3 t3 vss 5f
cloadb3 t3b vss 5f
cload4 t4 vss 5f
cloadb4 t4b vss 5f
cload5 t5 vss 5f
cloadb5 t5b vss 5f
cload6 t6 vss 5f
cloadb6 t6b vss 5f
cload7 t7 vss 5f
cloadb7 t7b vss 5f
cload8 t8 vss 5f
cloadb8 t8b vss 5f
cload9 t9 vss 5f
cloadb9 t9b vss 5f
cload10 t10 vss 5f
cloadb10 t10b vss 5f
cload11 t11 vss 5f
cloadb11 t11b vss 5f
cload12 t12 vss 5f
cloadb12 t12b vss 5f
cload13 t13 vss 5f
cloadb13 t13b vss 5f
cload14 t14 vss 5f
cloadb14 t14b vss 5f

* trapezoidal steps of 0.1 ns flip decisions that are 10 mV from threshold
.options method=gear

.control
save v(sp) v(sn) v(rp) v(rn) v(clk) v(t1) v(t7) v(t8) v(t14) v(t8b) v(vrefp) v(vrefn) i(vrefp) i(vdd)

* thresholds from stepped windows
tran 0.1n 1650n
let input = v(sp) - v(sn)
meas tran vtop avg v(vrefp) from=20n to=1650n
meas tran vbottom avg v(vrefn) from=20n to=1650n
meas tran string avg i(vrefp) from=20n to=1650n
meas tran supply avg i(vdd) from=20n to=1650n
let range = vtop - vbottom
meas tran up1 when v(t1)=0.9 rise=1 from=15n
meas tran input1 find input at=up1
let th1 = 1000 * (input1 - 0.0005)
let error1 = th1 - 1000 * -13 * range / 16
meas tran up7 when v(t7)=0.9 rise=1 from=15n
meas tran input7 find input at=up7
let th7 = 1000 * (input7 - 0.0005)
let error7 = th7 - 1000 * -1 * range / 16
meas tran up8 when v(t8)=0.9 rise=1 from=15n
meas tran input8 find input at=up8
let th8 = 1000 * (input8 - 0.0005)
let error8 = th8 - 1000 * 1 * range / 16
meas tran up14 when v(t14)=0.9 rise=1 from=15n
meas tran input14 find input at=up14
let th14 = 1000 * (input14 - 0.0005)
let error14 = th14 - 1000 * 13 * range / 16
let errors = vector(4)
let errors[0] = error1
let errors[1] = error7
let errors[2] = error8
let errors[3] = error14
let worst = vecmax(abs(errors))
echo "th1_mv = $&th1"
echo "th7_mv = $&th7"
echo "th8_mv = $&th8"
echo "th14_mv = $&th14"
echo "th_err_max_mv = $&worst"
let string_ua = -1e6 * string
echo "string_ua = $&string_ua"
let comparator_ua = -1e6 * supply
echo "supply_ua = $&comparator_ua"

* decision time at 1 mV either side of threshold 8
let shift8 = input8 - 0.0005
alterparam scale=0
alterparam overdrive=1m
alterparam shift=$&shift8
reset
tran 0.1n 40n
meas tran flip when v(t8)=0.9 rise=1 from=15n
let start = flip - 3e-9
meas tran edge when v(clk)=0.9 rise=1 from=$&start
let tdec = 1e9 * (flip - edge)
echo "tdec_ns = $&tdec"
.endc
.end
