magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797965193
<< nwell >>
rect 8080 2730 16572 5130
<< nmos >>
rect 8308 2050 8412 2250
rect 8628 1450 8732 2250
rect 8948 2190 9052 2250
rect 9268 2190 9372 2250
rect 9588 2190 9692 2250
rect 9908 2190 10012 2250
rect 10228 2190 10332 2250
rect 10548 2190 10652 2250
rect 10868 2190 10972 2250
rect 11188 2190 11292 2250
rect 11508 2190 11612 2250
rect 11828 2190 11932 2250
rect 12143 250 14143 2250
rect 14349 250 16349 2250
<< pmos >>
rect 8628 2850 8732 4450
rect 8948 2850 9052 4450
rect 9268 2850 9372 4450
rect 9588 2850 9692 4450
rect 9908 2850 10012 4450
rect 10228 2850 10332 4450
rect 10548 2850 10652 2970
rect 10868 2850 10972 2970
rect 11188 2850 11292 2970
rect 11508 2850 11612 2970
rect 11828 2850 11932 2970
rect 12143 2850 14143 4850
rect 14349 2850 16349 4850
<< ndiff >>
rect 8240 2236 8308 2250
rect 8240 2064 8254 2236
rect 8286 2064 8308 2236
rect 8240 2050 8308 2064
rect 8412 2236 8480 2250
rect 8412 2064 8434 2236
rect 8466 2064 8480 2236
rect 8412 2050 8480 2064
rect 8560 2236 8628 2250
rect 8560 1464 8574 2236
rect 8606 1464 8628 2236
rect 8560 1450 8628 1464
rect 8732 2236 8800 2250
rect 8732 1464 8754 2236
rect 8786 1464 8800 2236
rect 8880 2236 8948 2250
rect 8880 2204 8894 2236
rect 8926 2204 8948 2236
rect 8880 2190 8948 2204
rect 9052 2236 9120 2250
rect 9052 2204 9074 2236
rect 9106 2204 9120 2236
rect 9052 2190 9120 2204
rect 9200 2236 9268 2250
rect 9200 2204 9214 2236
rect 9246 2204 9268 2236
rect 9200 2190 9268 2204
rect 9372 2236 9440 2250
rect 9372 2204 9394 2236
rect 9426 2204 9440 2236
rect 9372 2190 9440 2204
rect 9520 2236 9588 2250
rect 9520 2204 9534 2236
rect 9566 2204 9588 2236
rect 9520 2190 9588 2204
rect 9692 2236 9760 2250
rect 9692 2204 9714 2236
rect 9746 2204 9760 2236
rect 9692 2190 9760 2204
rect 9840 2236 9908 2250
rect 9840 2204 9854 2236
rect 9886 2204 9908 2236
rect 9840 2190 9908 2204
rect 10012 2236 10080 2250
rect 10012 2204 10034 2236
rect 10066 2204 10080 2236
rect 10012 2190 10080 2204
rect 10160 2236 10228 2250
rect 10160 2204 10174 2236
rect 10206 2204 10228 2236
rect 10160 2190 10228 2204
rect 10332 2236 10400 2250
rect 10332 2204 10354 2236
rect 10386 2204 10400 2236
rect 10332 2190 10400 2204
rect 10480 2236 10548 2250
rect 10480 2204 10494 2236
rect 10526 2204 10548 2236
rect 10480 2190 10548 2204
rect 10652 2236 10720 2250
rect 10652 2204 10674 2236
rect 10706 2204 10720 2236
rect 10652 2190 10720 2204
rect 10800 2236 10868 2250
rect 10800 2204 10814 2236
rect 10846 2204 10868 2236
rect 10800 2190 10868 2204
rect 10972 2236 11040 2250
rect 10972 2204 10994 2236
rect 11026 2204 11040 2236
rect 10972 2190 11040 2204
rect 11120 2236 11188 2250
rect 11120 2204 11134 2236
rect 11166 2204 11188 2236
rect 11120 2190 11188 2204
rect 11292 2236 11360 2250
rect 11292 2204 11314 2236
rect 11346 2204 11360 2236
rect 11292 2190 11360 2204
rect 11440 2236 11508 2250
rect 11440 2204 11454 2236
rect 11486 2204 11508 2236
rect 11440 2190 11508 2204
rect 11612 2236 11680 2250
rect 11612 2204 11634 2236
rect 11666 2204 11680 2236
rect 11612 2190 11680 2204
rect 11760 2236 11828 2250
rect 11760 2204 11774 2236
rect 11806 2204 11828 2236
rect 11760 2190 11828 2204
rect 11932 2236 12000 2250
rect 11932 2204 11954 2236
rect 11986 2204 12000 2236
rect 11932 2190 12000 2204
rect 12075 2236 12143 2250
rect 8732 1450 8800 1464
rect 12075 264 12089 2236
rect 12121 264 12143 2236
rect 12075 250 12143 264
rect 14143 2236 14211 2250
rect 14143 264 14165 2236
rect 14197 264 14211 2236
rect 14143 250 14211 264
rect 14281 2236 14349 2250
rect 14281 264 14295 2236
rect 14327 264 14349 2236
rect 14281 250 14349 264
rect 16349 2236 16417 2250
rect 16349 264 16371 2236
rect 16403 264 16417 2236
rect 16349 250 16417 264
<< pdiff >>
rect 12075 4836 12143 4850
rect 8560 4436 8628 4450
rect 8560 2864 8574 4436
rect 8606 2864 8628 4436
rect 8560 2850 8628 2864
rect 8732 4436 8800 4450
rect 8732 2864 8754 4436
rect 8786 2864 8800 4436
rect 8732 2850 8800 2864
rect 8880 4436 8948 4450
rect 8880 2864 8894 4436
rect 8926 2864 8948 4436
rect 8880 2850 8948 2864
rect 9052 4436 9120 4450
rect 9052 2864 9074 4436
rect 9106 2864 9120 4436
rect 9052 2850 9120 2864
rect 9200 4436 9268 4450
rect 9200 2864 9214 4436
rect 9246 2864 9268 4436
rect 9200 2850 9268 2864
rect 9372 4436 9440 4450
rect 9372 2864 9394 4436
rect 9426 2864 9440 4436
rect 9372 2850 9440 2864
rect 9520 4436 9588 4450
rect 9520 2864 9534 4436
rect 9566 2864 9588 4436
rect 9520 2850 9588 2864
rect 9692 4436 9760 4450
rect 9692 2864 9714 4436
rect 9746 2864 9760 4436
rect 9692 2850 9760 2864
rect 9840 4436 9908 4450
rect 9840 2864 9854 4436
rect 9886 2864 9908 4436
rect 9840 2850 9908 2864
rect 10012 4436 10080 4450
rect 10012 2864 10034 4436
rect 10066 2864 10080 4436
rect 10012 2850 10080 2864
rect 10160 4436 10228 4450
rect 10160 2864 10174 4436
rect 10206 2864 10228 4436
rect 10160 2850 10228 2864
rect 10332 4436 10400 4450
rect 10332 2864 10354 4436
rect 10386 2864 10400 4436
rect 10332 2850 10400 2864
rect 10480 2956 10548 2970
rect 10480 2864 10494 2956
rect 10526 2864 10548 2956
rect 10480 2850 10548 2864
rect 10652 2956 10720 2970
rect 10652 2864 10674 2956
rect 10706 2864 10720 2956
rect 10652 2850 10720 2864
rect 10800 2956 10868 2970
rect 10800 2864 10814 2956
rect 10846 2864 10868 2956
rect 10800 2850 10868 2864
rect 10972 2956 11040 2970
rect 10972 2864 10994 2956
rect 11026 2864 11040 2956
rect 10972 2850 11040 2864
rect 11120 2956 11188 2970
rect 11120 2864 11134 2956
rect 11166 2864 11188 2956
rect 11120 2850 11188 2864
rect 11292 2956 11360 2970
rect 11292 2864 11314 2956
rect 11346 2864 11360 2956
rect 11292 2850 11360 2864
rect 11440 2956 11508 2970
rect 11440 2864 11454 2956
rect 11486 2864 11508 2956
rect 11440 2850 11508 2864
rect 11612 2956 11680 2970
rect 11612 2864 11634 2956
rect 11666 2864 11680 2956
rect 11612 2850 11680 2864
rect 11760 2956 11828 2970
rect 11760 2864 11774 2956
rect 11806 2864 11828 2956
rect 11760 2850 11828 2864
rect 11932 2956 12000 2970
rect 11932 2864 11954 2956
rect 11986 2864 12000 2956
rect 11932 2850 12000 2864
rect 12075 2864 12089 4836
rect 12121 2864 12143 4836
rect 12075 2850 12143 2864
rect 14143 4836 14211 4850
rect 14143 2864 14165 4836
rect 14197 2864 14211 4836
rect 14143 2850 14211 2864
rect 14281 4836 14349 4850
rect 14281 2864 14295 4836
rect 14327 2864 14349 4836
rect 14281 2850 14349 2864
rect 16349 4836 16417 4850
rect 16349 2864 16371 4836
rect 16403 2864 16417 4836
rect 16349 2850 16417 2864
<< ndiffc >>
rect 8254 2064 8286 2236
rect 8434 2064 8466 2236
rect 8574 1464 8606 2236
rect 8754 1464 8786 2236
rect 8894 2204 8926 2236
rect 9074 2204 9106 2236
rect 9214 2204 9246 2236
rect 9394 2204 9426 2236
rect 9534 2204 9566 2236
rect 9714 2204 9746 2236
rect 9854 2204 9886 2236
rect 10034 2204 10066 2236
rect 10174 2204 10206 2236
rect 10354 2204 10386 2236
rect 10494 2204 10526 2236
rect 10674 2204 10706 2236
rect 10814 2204 10846 2236
rect 10994 2204 11026 2236
rect 11134 2204 11166 2236
rect 11314 2204 11346 2236
rect 11454 2204 11486 2236
rect 11634 2204 11666 2236
rect 11774 2204 11806 2236
rect 11954 2204 11986 2236
rect 12089 264 12121 2236
rect 14165 264 14197 2236
rect 14295 264 14327 2236
rect 16371 264 16403 2236
<< pdiffc >>
rect 8574 2864 8606 4436
rect 8754 2864 8786 4436
rect 8894 2864 8926 4436
rect 9074 2864 9106 4436
rect 9214 2864 9246 4436
rect 9394 2864 9426 4436
rect 9534 2864 9566 4436
rect 9714 2864 9746 4436
rect 9854 2864 9886 4436
rect 10034 2864 10066 4436
rect 10174 2864 10206 4436
rect 10354 2864 10386 4436
rect 10494 2864 10526 2956
rect 10674 2864 10706 2956
rect 10814 2864 10846 2956
rect 10994 2864 11026 2956
rect 11134 2864 11166 2956
rect 11314 2864 11346 2956
rect 11454 2864 11486 2956
rect 11634 2864 11666 2956
rect 11774 2864 11806 2956
rect 11954 2864 11986 2956
rect 12089 2864 12121 4836
rect 14165 2864 14197 4836
rect 14295 2864 14327 4836
rect 16371 2864 16403 4836
<< psubdiff >>
rect 66 66 8014 80
rect 66 34 80 66
rect 8000 34 8014 66
rect 66 20 8014 34
rect 8146 66 16506 80
rect 8146 34 8160 66
rect 16492 34 16506 66
rect 8146 20 16506 34
<< nsubdiff >>
rect 8146 5066 16506 5080
rect 8146 5034 8160 5066
rect 16492 5034 16506 5066
rect 8146 5020 16506 5034
<< psubdiffcont >>
rect 80 34 8000 66
rect 8160 34 16492 66
<< nsubdiffcont >>
rect 8160 5034 16492 5066
<< poly >>
rect 12143 4850 14143 4886
rect 14349 4850 16349 4886
rect 8628 4450 8732 4486
rect 8948 4450 9052 4486
rect 9268 4450 9372 4486
rect 9588 4450 9692 4486
rect 9908 4450 10012 4486
rect 10228 4450 10332 4486
rect 150 4378 250 4392
rect 150 4346 164 4378
rect 236 4346 250 4378
rect 150 4306 250 4346
rect 150 266 250 306
rect 150 234 164 266
rect 236 234 250 266
rect 150 220 250 234
rect 390 4378 490 4392
rect 390 4346 404 4378
rect 476 4346 490 4378
rect 390 4306 490 4346
rect 870 4378 970 4392
rect 870 4346 884 4378
rect 956 4346 970 4378
rect 870 4306 970 4346
rect 390 266 490 306
rect 390 234 404 266
rect 476 234 490 266
rect 390 220 490 234
rect 630 1778 730 1792
rect 630 1746 644 1778
rect 716 1746 730 1778
rect 630 1706 730 1746
rect 630 266 730 306
rect 630 234 644 266
rect 716 234 730 266
rect 630 220 730 234
rect 870 266 970 306
rect 870 234 884 266
rect 956 234 970 266
rect 870 220 970 234
rect 1110 4378 1210 4392
rect 1110 4346 1124 4378
rect 1196 4346 1210 4378
rect 1110 4306 1210 4346
rect 1110 266 1210 306
rect 1110 234 1124 266
rect 1196 234 1210 266
rect 1110 220 1210 234
rect 1350 4378 1450 4392
rect 1350 4346 1364 4378
rect 1436 4346 1450 4378
rect 1350 4306 1450 4346
rect 1350 266 1450 306
rect 1350 234 1364 266
rect 1436 234 1450 266
rect 1350 220 1450 234
rect 1590 4378 1690 4392
rect 1590 4346 1604 4378
rect 1676 4346 1690 4378
rect 1590 4306 1690 4346
rect 1590 266 1690 306
rect 1590 234 1604 266
rect 1676 234 1690 266
rect 1590 220 1690 234
rect 1830 4378 1930 4392
rect 1830 4346 1844 4378
rect 1916 4346 1930 4378
rect 1830 4306 1930 4346
rect 1830 266 1930 306
rect 1830 234 1844 266
rect 1916 234 1930 266
rect 1830 220 1930 234
rect 2070 4378 2170 4392
rect 2070 4346 2084 4378
rect 2156 4346 2170 4378
rect 2070 4306 2170 4346
rect 2070 266 2170 306
rect 2070 234 2084 266
rect 2156 234 2170 266
rect 2070 220 2170 234
rect 2310 4378 2410 4392
rect 2310 4346 2324 4378
rect 2396 4346 2410 4378
rect 2310 4306 2410 4346
rect 2310 266 2410 306
rect 2310 234 2324 266
rect 2396 234 2410 266
rect 2310 220 2410 234
rect 2550 4378 2650 4392
rect 2550 4346 2564 4378
rect 2636 4346 2650 4378
rect 2550 4306 2650 4346
rect 2550 266 2650 306
rect 2550 234 2564 266
rect 2636 234 2650 266
rect 2550 220 2650 234
rect 2790 4378 2890 4392
rect 2790 4346 2804 4378
rect 2876 4346 2890 4378
rect 2790 4306 2890 4346
rect 2790 266 2890 306
rect 2790 234 2804 266
rect 2876 234 2890 266
rect 2790 220 2890 234
rect 3030 4378 3130 4392
rect 3030 4346 3044 4378
rect 3116 4346 3130 4378
rect 3030 4306 3130 4346
rect 3030 266 3130 306
rect 3030 234 3044 266
rect 3116 234 3130 266
rect 3030 220 3130 234
rect 3270 4378 3370 4392
rect 3270 4346 3284 4378
rect 3356 4346 3370 4378
rect 3270 4306 3370 4346
rect 3270 266 3370 306
rect 3270 234 3284 266
rect 3356 234 3370 266
rect 3270 220 3370 234
rect 3510 4378 3610 4392
rect 3510 4346 3524 4378
rect 3596 4346 3610 4378
rect 3510 4306 3610 4346
rect 3510 266 3610 306
rect 3510 234 3524 266
rect 3596 234 3610 266
rect 3510 220 3610 234
rect 3750 4378 3850 4392
rect 3750 4346 3764 4378
rect 3836 4346 3850 4378
rect 3750 4306 3850 4346
rect 3750 266 3850 306
rect 3750 234 3764 266
rect 3836 234 3850 266
rect 3750 220 3850 234
rect 3990 4378 4090 4392
rect 3990 4346 4004 4378
rect 4076 4346 4090 4378
rect 3990 4306 4090 4346
rect 3990 266 4090 306
rect 3990 234 4004 266
rect 4076 234 4090 266
rect 3990 220 4090 234
rect 4230 4378 4330 4392
rect 4230 4346 4244 4378
rect 4316 4346 4330 4378
rect 4230 4306 4330 4346
rect 4230 266 4330 306
rect 4230 234 4244 266
rect 4316 234 4330 266
rect 4230 220 4330 234
rect 4470 4378 4570 4392
rect 4470 4346 4484 4378
rect 4556 4346 4570 4378
rect 4470 4306 4570 4346
rect 4470 266 4570 306
rect 4470 234 4484 266
rect 4556 234 4570 266
rect 4470 220 4570 234
rect 4710 4378 4810 4392
rect 4710 4346 4724 4378
rect 4796 4346 4810 4378
rect 4710 4306 4810 4346
rect 4710 266 4810 306
rect 4710 234 4724 266
rect 4796 234 4810 266
rect 4710 220 4810 234
rect 4950 4378 5050 4392
rect 4950 4346 4964 4378
rect 5036 4346 5050 4378
rect 4950 4306 5050 4346
rect 4950 266 5050 306
rect 4950 234 4964 266
rect 5036 234 5050 266
rect 4950 220 5050 234
rect 5190 4378 5290 4392
rect 5190 4346 5204 4378
rect 5276 4346 5290 4378
rect 5190 4306 5290 4346
rect 5190 266 5290 306
rect 5190 234 5204 266
rect 5276 234 5290 266
rect 5190 220 5290 234
rect 5430 4378 5530 4392
rect 5430 4346 5444 4378
rect 5516 4346 5530 4378
rect 5430 4306 5530 4346
rect 5430 266 5530 306
rect 5430 234 5444 266
rect 5516 234 5530 266
rect 5430 220 5530 234
rect 5670 4378 5770 4392
rect 5670 4346 5684 4378
rect 5756 4346 5770 4378
rect 5670 4306 5770 4346
rect 5670 266 5770 306
rect 5670 234 5684 266
rect 5756 234 5770 266
rect 5670 220 5770 234
rect 5910 4378 6010 4392
rect 5910 4346 5924 4378
rect 5996 4346 6010 4378
rect 5910 4306 6010 4346
rect 5910 266 6010 306
rect 5910 234 5924 266
rect 5996 234 6010 266
rect 5910 220 6010 234
rect 6150 4378 6250 4392
rect 6150 4346 6164 4378
rect 6236 4346 6250 4378
rect 6150 4306 6250 4346
rect 6150 266 6250 306
rect 6150 234 6164 266
rect 6236 234 6250 266
rect 6150 220 6250 234
rect 6390 4378 6490 4392
rect 6390 4346 6404 4378
rect 6476 4346 6490 4378
rect 6390 4306 6490 4346
rect 6390 266 6490 306
rect 6390 234 6404 266
rect 6476 234 6490 266
rect 6390 220 6490 234
rect 6630 4378 6730 4392
rect 6630 4346 6644 4378
rect 6716 4346 6730 4378
rect 6630 4306 6730 4346
rect 6630 266 6730 306
rect 6630 234 6644 266
rect 6716 234 6730 266
rect 6630 220 6730 234
rect 6870 4378 6970 4392
rect 6870 4346 6884 4378
rect 6956 4346 6970 4378
rect 6870 4306 6970 4346
rect 6870 266 6970 306
rect 6870 234 6884 266
rect 6956 234 6970 266
rect 6870 220 6970 234
rect 7110 4378 7210 4392
rect 7110 4346 7124 4378
rect 7196 4346 7210 4378
rect 7110 4306 7210 4346
rect 7110 266 7210 306
rect 7110 234 7124 266
rect 7196 234 7210 266
rect 7110 220 7210 234
rect 7350 4378 7450 4392
rect 7350 4346 7364 4378
rect 7436 4346 7450 4378
rect 7350 4306 7450 4346
rect 7350 266 7450 306
rect 7350 234 7364 266
rect 7436 234 7450 266
rect 7350 220 7450 234
rect 7590 4378 7690 4392
rect 7590 4346 7604 4378
rect 7676 4346 7690 4378
rect 7590 4306 7690 4346
rect 7590 266 7690 306
rect 7590 234 7604 266
rect 7676 234 7690 266
rect 7590 220 7690 234
rect 7830 4378 7930 4392
rect 7830 4346 7844 4378
rect 7916 4346 7930 4378
rect 7830 4306 7930 4346
rect 10548 2970 10652 3006
rect 10868 2970 10972 3006
rect 11188 2970 11292 3006
rect 11508 2970 11612 3006
rect 11828 2970 11932 3006
rect 8628 2822 8732 2850
rect 8628 2790 8642 2822
rect 8718 2790 8732 2822
rect 8628 2776 8732 2790
rect 8948 2822 9052 2850
rect 8948 2790 8962 2822
rect 9038 2790 9052 2822
rect 8948 2776 9052 2790
rect 9268 2822 9372 2850
rect 9268 2790 9282 2822
rect 9358 2790 9372 2822
rect 9268 2776 9372 2790
rect 9588 2822 9692 2850
rect 9588 2790 9602 2822
rect 9678 2790 9692 2822
rect 9588 2776 9692 2790
rect 9908 2822 10012 2850
rect 9908 2790 9922 2822
rect 9998 2790 10012 2822
rect 9908 2776 10012 2790
rect 10228 2822 10332 2850
rect 10228 2790 10242 2822
rect 10318 2790 10332 2822
rect 10228 2776 10332 2790
rect 10548 2822 10652 2850
rect 10548 2790 10562 2822
rect 10638 2790 10652 2822
rect 10548 2776 10652 2790
rect 10868 2822 10972 2850
rect 10868 2790 10882 2822
rect 10958 2790 10972 2822
rect 10868 2776 10972 2790
rect 11188 2822 11292 2850
rect 11188 2790 11202 2822
rect 11278 2790 11292 2822
rect 11188 2776 11292 2790
rect 11508 2822 11612 2850
rect 11508 2790 11522 2822
rect 11598 2790 11612 2822
rect 11508 2776 11612 2790
rect 11828 2822 11932 2850
rect 11828 2790 11842 2822
rect 11918 2790 11932 2822
rect 11828 2776 11932 2790
rect 12143 2822 14143 2850
rect 12143 2790 12157 2822
rect 14129 2790 14143 2822
rect 12143 2776 14143 2790
rect 14349 2822 16349 2850
rect 14349 2790 14363 2822
rect 16335 2790 16349 2822
rect 14349 2776 16349 2790
rect 8308 2310 8412 2324
rect 8308 2278 8322 2310
rect 8398 2278 8412 2310
rect 8308 2250 8412 2278
rect 8628 2310 8732 2324
rect 8628 2278 8642 2310
rect 8718 2278 8732 2310
rect 8628 2250 8732 2278
rect 8948 2310 9052 2324
rect 8948 2278 8962 2310
rect 9038 2278 9052 2310
rect 8948 2250 9052 2278
rect 9268 2310 9372 2324
rect 9268 2278 9282 2310
rect 9358 2278 9372 2310
rect 9268 2250 9372 2278
rect 9588 2310 9692 2324
rect 9588 2278 9602 2310
rect 9678 2278 9692 2310
rect 9588 2250 9692 2278
rect 9908 2310 10012 2324
rect 9908 2278 9922 2310
rect 9998 2278 10012 2310
rect 9908 2250 10012 2278
rect 10228 2310 10332 2324
rect 10228 2278 10242 2310
rect 10318 2278 10332 2310
rect 10228 2250 10332 2278
rect 10548 2310 10652 2324
rect 10548 2278 10562 2310
rect 10638 2278 10652 2310
rect 10548 2250 10652 2278
rect 10868 2310 10972 2324
rect 10868 2278 10882 2310
rect 10958 2278 10972 2310
rect 10868 2250 10972 2278
rect 11188 2310 11292 2324
rect 11188 2278 11202 2310
rect 11278 2278 11292 2310
rect 11188 2250 11292 2278
rect 11508 2310 11612 2324
rect 11508 2278 11522 2310
rect 11598 2278 11612 2310
rect 11508 2250 11612 2278
rect 11828 2310 11932 2324
rect 11828 2278 11842 2310
rect 11918 2278 11932 2310
rect 11828 2250 11932 2278
rect 12143 2310 14143 2324
rect 12143 2278 12157 2310
rect 14129 2278 14143 2310
rect 12143 2250 14143 2278
rect 14349 2310 16349 2324
rect 14349 2278 14363 2310
rect 16335 2278 16349 2310
rect 14349 2250 16349 2278
rect 8308 2014 8412 2050
rect 8948 2154 9052 2190
rect 9268 2154 9372 2190
rect 9588 2154 9692 2190
rect 9908 2154 10012 2190
rect 10228 2154 10332 2190
rect 10548 2154 10652 2190
rect 10868 2154 10972 2190
rect 11188 2154 11292 2190
rect 11508 2154 11612 2190
rect 11828 2154 11932 2190
rect 8628 1414 8732 1450
rect 7830 266 7930 306
rect 7830 234 7844 266
rect 7916 234 7930 266
rect 7830 220 7930 234
rect 12143 214 14143 250
rect 14349 214 16349 250
<< polycont >>
rect 164 4346 236 4378
rect 164 234 236 266
rect 404 4346 476 4378
rect 884 4346 956 4378
rect 404 234 476 266
rect 644 1746 716 1778
rect 644 234 716 266
rect 884 234 956 266
rect 1124 4346 1196 4378
rect 1124 234 1196 266
rect 1364 4346 1436 4378
rect 1364 234 1436 266
rect 1604 4346 1676 4378
rect 1604 234 1676 266
rect 1844 4346 1916 4378
rect 1844 234 1916 266
rect 2084 4346 2156 4378
rect 2084 234 2156 266
rect 2324 4346 2396 4378
rect 2324 234 2396 266
rect 2564 4346 2636 4378
rect 2564 234 2636 266
rect 2804 4346 2876 4378
rect 2804 234 2876 266
rect 3044 4346 3116 4378
rect 3044 234 3116 266
rect 3284 4346 3356 4378
rect 3284 234 3356 266
rect 3524 4346 3596 4378
rect 3524 234 3596 266
rect 3764 4346 3836 4378
rect 3764 234 3836 266
rect 4004 4346 4076 4378
rect 4004 234 4076 266
rect 4244 4346 4316 4378
rect 4244 234 4316 266
rect 4484 4346 4556 4378
rect 4484 234 4556 266
rect 4724 4346 4796 4378
rect 4724 234 4796 266
rect 4964 4346 5036 4378
rect 4964 234 5036 266
rect 5204 4346 5276 4378
rect 5204 234 5276 266
rect 5444 4346 5516 4378
rect 5444 234 5516 266
rect 5684 4346 5756 4378
rect 5684 234 5756 266
rect 5924 4346 5996 4378
rect 5924 234 5996 266
rect 6164 4346 6236 4378
rect 6164 234 6236 266
rect 6404 4346 6476 4378
rect 6404 234 6476 266
rect 6644 4346 6716 4378
rect 6644 234 6716 266
rect 6884 4346 6956 4378
rect 6884 234 6956 266
rect 7124 4346 7196 4378
rect 7124 234 7196 266
rect 7364 4346 7436 4378
rect 7364 234 7436 266
rect 7604 4346 7676 4378
rect 7604 234 7676 266
rect 7844 4346 7916 4378
rect 8642 2790 8718 2822
rect 8962 2790 9038 2822
rect 9282 2790 9358 2822
rect 9602 2790 9678 2822
rect 9922 2790 9998 2822
rect 10242 2790 10318 2822
rect 10562 2790 10638 2822
rect 10882 2790 10958 2822
rect 11202 2790 11278 2822
rect 11522 2790 11598 2822
rect 11842 2790 11918 2822
rect 12157 2790 14129 2822
rect 14363 2790 16335 2822
rect 8322 2278 8398 2310
rect 8642 2278 8718 2310
rect 8962 2278 9038 2310
rect 9282 2278 9358 2310
rect 9602 2278 9678 2310
rect 9922 2278 9998 2310
rect 10242 2278 10318 2310
rect 10562 2278 10638 2310
rect 10882 2278 10958 2310
rect 11202 2278 11278 2310
rect 11522 2278 11598 2310
rect 11842 2278 11918 2310
rect 12157 2278 14129 2310
rect 14363 2278 16335 2310
rect 7844 234 7916 266
<< ppolyres >>
rect 150 306 250 4306
rect 390 306 490 4306
rect 630 306 730 1706
rect 870 306 970 4306
rect 1110 306 1210 4306
rect 1350 306 1450 4306
rect 1590 306 1690 4306
rect 1830 306 1930 4306
rect 2070 306 2170 4306
rect 2310 306 2410 4306
rect 2550 306 2650 4306
rect 2790 306 2890 4306
rect 3030 306 3130 4306
rect 3270 306 3370 4306
rect 3510 306 3610 4306
rect 3750 306 3850 4306
rect 3990 306 4090 4306
rect 4230 306 4330 4306
rect 4470 306 4570 4306
rect 4710 306 4810 4306
rect 4950 306 5050 4306
rect 5190 306 5290 4306
rect 5430 306 5530 4306
rect 5670 306 5770 4306
rect 5910 306 6010 4306
rect 6150 306 6250 4306
rect 6390 306 6490 4306
rect 6630 306 6730 4306
rect 6870 306 6970 4306
rect 7110 306 7210 4306
rect 7350 306 7450 4306
rect 7590 306 7690 4306
rect 7830 306 7930 4306
<< metal1 >>
rect 0 5070 16572 5100
rect 0 5066 8340 5070
rect 8380 5066 16572 5070
rect 0 5034 8160 5066
rect 16492 5034 16572 5066
rect 0 5030 8340 5034
rect 8380 5030 16572 5034
rect 0 5000 16572 5030
rect 8750 4436 8790 5000
rect 8890 4436 8930 5000
rect 9390 4436 9430 5000
rect 9530 4436 9570 5000
rect 10030 4436 10070 5000
rect 10170 4436 10210 5000
rect 154 4378 486 4391
rect 154 4346 164 4378
rect 236 4346 404 4378
rect 476 4346 486 4378
rect 154 4333 486 4346
rect 874 4378 1206 4391
rect 874 4346 884 4378
rect 956 4346 1124 4378
rect 1196 4346 1206 4378
rect 874 4333 1206 4346
rect 1354 4378 1686 4391
rect 1354 4346 1364 4378
rect 1436 4346 1604 4378
rect 1676 4346 1686 4378
rect 1354 4333 1686 4346
rect 1834 4378 2166 4391
rect 1834 4346 1844 4378
rect 1916 4346 2084 4378
rect 2156 4346 2166 4378
rect 1834 4333 2166 4346
rect 2314 4378 2646 4391
rect 2314 4346 2324 4378
rect 2396 4346 2564 4378
rect 2636 4346 2646 4378
rect 2314 4333 2646 4346
rect 2794 4378 3126 4391
rect 2794 4346 2804 4378
rect 2876 4346 3044 4378
rect 3116 4346 3126 4378
rect 2794 4333 3126 4346
rect 3274 4378 3606 4391
rect 3274 4346 3284 4378
rect 3356 4346 3524 4378
rect 3596 4346 3606 4378
rect 3274 4333 3606 4346
rect 3754 4378 4086 4391
rect 3754 4346 3764 4378
rect 3836 4346 4004 4378
rect 4076 4346 4086 4378
rect 3754 4333 4086 4346
rect 4234 4378 4566 4391
rect 4234 4346 4244 4378
rect 4316 4346 4484 4378
rect 4556 4346 4566 4378
rect 4234 4333 4566 4346
rect 4714 4378 5046 4391
rect 4714 4346 4724 4378
rect 4796 4346 4964 4378
rect 5036 4346 5046 4378
rect 4714 4333 5046 4346
rect 5194 4378 5526 4391
rect 5194 4346 5204 4378
rect 5276 4346 5444 4378
rect 5516 4346 5526 4378
rect 5194 4333 5526 4346
rect 5674 4378 6006 4391
rect 5674 4346 5684 4378
rect 5756 4346 5924 4378
rect 5996 4346 6006 4378
rect 5674 4333 6006 4346
rect 6154 4378 6486 4391
rect 6154 4346 6164 4378
rect 6236 4346 6404 4378
rect 6476 4346 6486 4378
rect 6154 4333 6486 4346
rect 6634 4378 6966 4391
rect 6634 4346 6644 4378
rect 6716 4346 6884 4378
rect 6956 4346 6966 4378
rect 6634 4333 6966 4346
rect 7114 4378 7446 4391
rect 7114 4346 7124 4378
rect 7196 4346 7364 4378
rect 7436 4346 7446 4378
rect 7114 4333 7446 4346
rect 7594 4378 7926 4391
rect 7594 4346 7604 4378
rect 7676 4346 7844 4378
rect 7916 4346 7926 4378
rect 7594 4333 7926 4346
rect 8564 2950 8574 4436
rect 8559 2901 8574 2950
rect 8546 2900 8574 2901
rect 8546 2860 8555 2900
rect 8606 2864 8616 4436
rect 8744 2864 8754 4436
rect 8786 2864 8796 4436
rect 8884 2864 8894 4436
rect 8926 2864 8936 4436
rect 9064 2864 9074 4436
rect 9106 2896 9116 4436
rect 9204 2950 9214 4436
rect 9199 2901 9214 2950
rect 9186 2900 9214 2901
rect 9186 2896 9195 2900
rect 9106 2864 9195 2896
rect 9246 2864 9256 4436
rect 9384 2864 9394 4436
rect 9426 2864 9436 4436
rect 9524 2864 9534 4436
rect 9566 2864 9576 4436
rect 9704 2864 9714 4436
rect 9746 2896 9756 4436
rect 9844 2950 9854 4436
rect 9839 2901 9854 2950
rect 9826 2900 9854 2901
rect 9826 2896 9835 2900
rect 9746 2864 9835 2896
rect 9886 2864 9896 4436
rect 10024 2864 10034 4436
rect 10066 2864 10076 4436
rect 10164 2864 10174 4436
rect 10206 2864 10216 4436
rect 10344 2864 10354 4436
rect 10386 2950 10396 4436
rect 10670 2956 10710 5000
rect 10810 2956 10850 5000
rect 11310 2956 11350 5000
rect 11450 2956 11490 5000
rect 11950 2956 11990 5000
rect 12085 4836 12125 5000
rect 14161 4836 14201 5000
rect 14291 4836 14331 5000
rect 16367 4836 16407 5000
rect 10484 2950 10494 2956
rect 10386 2901 10401 2950
rect 10479 2901 10494 2950
rect 10386 2900 10414 2901
rect 8595 2860 8604 2864
rect 8546 2859 8604 2860
rect 9186 2860 9195 2864
rect 9235 2860 9244 2864
rect 9186 2859 9244 2860
rect 9826 2860 9835 2864
rect 9875 2860 9884 2864
rect 9826 2859 9884 2860
rect 10356 2860 10365 2864
rect 10405 2860 10414 2900
rect 10356 2859 10414 2860
rect 10466 2900 10494 2901
rect 10466 2860 10475 2900
rect 10526 2864 10536 2956
rect 10664 2864 10674 2956
rect 10706 2864 10716 2956
rect 10804 2864 10814 2956
rect 10846 2864 10856 2956
rect 10984 2864 10994 2956
rect 11026 2896 11036 2956
rect 11124 2950 11134 2956
rect 11119 2901 11134 2950
rect 11106 2900 11134 2901
rect 11106 2896 11115 2900
rect 11026 2864 11115 2896
rect 11166 2864 11176 2956
rect 11304 2864 11314 2956
rect 11346 2864 11356 2956
rect 11444 2864 11454 2956
rect 11486 2864 11496 2956
rect 11624 2864 11634 2956
rect 11666 2896 11676 2956
rect 11764 2950 11774 2956
rect 11759 2901 11774 2950
rect 11746 2900 11774 2901
rect 11746 2896 11755 2900
rect 11666 2864 11755 2896
rect 11806 2864 11816 2956
rect 11944 2864 11954 2956
rect 11986 2864 11996 2956
rect 12079 2864 12089 4836
rect 12121 2864 12131 4836
rect 14155 2864 14165 4836
rect 14197 2864 14207 4836
rect 14285 2864 14295 4836
rect 14327 2864 14337 4836
rect 16361 2864 16371 4836
rect 16403 2864 16413 4836
rect 10515 2860 10524 2864
rect 10466 2859 10524 2860
rect 11106 2860 11115 2864
rect 11155 2860 11164 2864
rect 11106 2859 11164 2860
rect 11746 2860 11755 2864
rect 11795 2860 11804 2864
rect 11746 2859 11804 2860
rect 8632 2790 8642 2822
rect 8718 2790 8728 2822
rect 8952 2790 8962 2822
rect 9038 2790 9048 2822
rect 9272 2790 9282 2822
rect 9358 2790 9368 2822
rect 9592 2790 9602 2822
rect 9678 2790 9688 2822
rect 9912 2790 9922 2822
rect 9998 2790 10008 2822
rect 10232 2790 10242 2822
rect 10318 2790 10328 2822
rect 10552 2790 10562 2822
rect 10638 2790 10648 2822
rect 10872 2790 10882 2822
rect 10958 2790 10968 2822
rect 11192 2790 11202 2822
rect 11278 2790 11288 2822
rect 11512 2790 11522 2822
rect 11598 2790 11608 2822
rect 11832 2790 11842 2822
rect 11918 2790 11928 2822
rect 12147 2790 12157 2822
rect 14129 2790 14139 2822
rect 14353 2790 14363 2822
rect 16335 2790 16345 2822
rect 8651 2773 8660 2790
rect 8700 2773 8709 2790
rect 8651 2713 8709 2773
rect 8971 2773 8980 2790
rect 9020 2773 9029 2790
rect 8971 2713 9029 2773
rect 9291 2773 9300 2790
rect 9340 2773 9349 2790
rect 9291 2713 9349 2773
rect 9611 2773 9620 2790
rect 9660 2773 9669 2790
rect 9611 2713 9669 2773
rect 9931 2773 9940 2790
rect 9980 2773 9989 2790
rect 9931 2713 9989 2773
rect 10251 2773 10260 2790
rect 10300 2773 10309 2790
rect 10251 2713 10309 2773
rect 10571 2773 10580 2790
rect 10620 2773 10629 2790
rect 10571 2713 10629 2773
rect 10891 2773 10900 2790
rect 10940 2773 10949 2790
rect 10891 2713 10949 2773
rect 11211 2773 11220 2790
rect 11260 2773 11269 2790
rect 11211 2713 11269 2773
rect 11531 2773 11540 2790
rect 11580 2773 11589 2790
rect 11531 2713 11589 2773
rect 11851 2773 11860 2790
rect 11900 2773 11909 2790
rect 11851 2713 11909 2773
rect 13114 2773 13123 2790
rect 13163 2773 13172 2790
rect 13114 2713 13172 2773
rect 15320 2773 15329 2790
rect 15369 2773 15378 2790
rect 15320 2713 15378 2773
rect 8331 2327 8389 2387
rect 8331 2310 8340 2327
rect 8380 2310 8389 2327
rect 8651 2327 8709 2387
rect 8651 2310 8660 2327
rect 8700 2310 8709 2327
rect 8971 2327 9029 2387
rect 8971 2310 8980 2327
rect 9020 2310 9029 2327
rect 9291 2327 9349 2387
rect 9291 2310 9300 2327
rect 9340 2310 9349 2327
rect 9611 2327 9669 2387
rect 9611 2310 9620 2327
rect 9660 2310 9669 2327
rect 9931 2327 9989 2387
rect 9931 2310 9940 2327
rect 9980 2310 9989 2327
rect 10251 2327 10309 2387
rect 10251 2310 10260 2327
rect 10300 2310 10309 2327
rect 10571 2327 10629 2387
rect 10571 2310 10580 2327
rect 10620 2310 10629 2327
rect 10891 2327 10949 2387
rect 10891 2310 10900 2327
rect 10940 2310 10949 2327
rect 11211 2327 11269 2387
rect 11211 2310 11220 2327
rect 11260 2310 11269 2327
rect 11531 2327 11589 2387
rect 11531 2310 11540 2327
rect 11580 2310 11589 2327
rect 11851 2327 11909 2387
rect 11851 2310 11860 2327
rect 11900 2310 11909 2327
rect 13114 2327 13172 2387
rect 13114 2310 13123 2327
rect 13163 2310 13172 2327
rect 15320 2327 15378 2387
rect 15320 2310 15329 2327
rect 15369 2310 15378 2327
rect 8312 2278 8322 2310
rect 8398 2278 8408 2310
rect 8632 2278 8642 2310
rect 8718 2278 8728 2310
rect 8952 2278 8962 2310
rect 9038 2278 9048 2310
rect 9272 2278 9282 2310
rect 9358 2278 9368 2310
rect 9592 2278 9602 2310
rect 9678 2278 9688 2310
rect 9912 2278 9922 2310
rect 9998 2278 10008 2310
rect 10232 2278 10242 2310
rect 10318 2278 10328 2310
rect 10552 2278 10562 2310
rect 10638 2278 10648 2310
rect 10872 2278 10882 2310
rect 10958 2278 10968 2310
rect 11192 2278 11202 2310
rect 11278 2278 11288 2310
rect 11512 2278 11522 2310
rect 11598 2278 11608 2310
rect 11832 2278 11842 2310
rect 11918 2278 11928 2310
rect 12147 2278 12157 2310
rect 14129 2278 14139 2310
rect 14353 2278 14363 2310
rect 16335 2278 16345 2310
rect 8226 2240 8284 2241
rect 8226 2200 8235 2240
rect 8275 2236 8284 2240
rect 8546 2240 8604 2241
rect 8546 2236 8555 2240
rect 8595 2236 8604 2240
rect 8756 2240 8814 2241
rect 8756 2236 8765 2240
rect 8226 2199 8254 2200
rect 8239 2150 8254 2199
rect 8244 2064 8254 2150
rect 8286 2064 8296 2236
rect 8424 2064 8434 2236
rect 8466 2204 8555 2236
rect 8466 2064 8476 2204
rect 8546 2200 8555 2204
rect 8546 2199 8574 2200
rect 8559 2150 8574 2199
rect 634 1782 726 1802
rect 634 1778 660 1782
rect 700 1778 726 1782
rect 634 1746 644 1778
rect 716 1746 726 1778
rect 634 1742 660 1746
rect 700 1742 726 1746
rect 634 1722 726 1742
rect 8564 1464 8574 2150
rect 8606 1464 8616 2236
rect 8744 1464 8754 2236
rect 8805 2200 8814 2240
rect 9186 2240 9244 2241
rect 9186 2236 9195 2240
rect 9235 2236 9244 2240
rect 9826 2240 9884 2241
rect 9826 2236 9835 2240
rect 9875 2236 9884 2240
rect 10356 2240 10414 2241
rect 10356 2236 10365 2240
rect 8884 2204 8894 2236
rect 8926 2204 8936 2236
rect 9064 2204 9074 2236
rect 9106 2204 9195 2236
rect 9246 2204 9256 2236
rect 9384 2204 9394 2236
rect 9426 2204 9436 2236
rect 9524 2204 9534 2236
rect 9566 2204 9576 2236
rect 9704 2204 9714 2236
rect 9746 2204 9835 2236
rect 9886 2204 9896 2236
rect 10024 2204 10034 2236
rect 10066 2204 10076 2236
rect 10164 2204 10174 2236
rect 10206 2204 10216 2236
rect 10344 2204 10354 2236
rect 8786 2199 8814 2200
rect 8786 2150 8801 2199
rect 8786 1464 8796 2150
rect 154 266 246 290
rect 154 234 164 266
rect 236 234 246 266
rect 154 100 246 234
rect 394 266 726 279
rect 394 234 404 266
rect 476 234 644 266
rect 716 234 726 266
rect 394 221 726 234
rect 874 266 966 290
rect 874 234 884 266
rect 956 234 966 266
rect 874 100 966 234
rect 1114 266 1446 279
rect 1114 234 1124 266
rect 1196 234 1364 266
rect 1436 234 1446 266
rect 1114 221 1446 234
rect 1594 266 1926 279
rect 1594 234 1604 266
rect 1676 234 1844 266
rect 1916 234 1926 266
rect 1594 221 1926 234
rect 2074 266 2406 279
rect 2074 234 2084 266
rect 2156 234 2324 266
rect 2396 234 2406 266
rect 2074 221 2406 234
rect 2554 266 2886 279
rect 2554 234 2564 266
rect 2636 234 2804 266
rect 2876 234 2886 266
rect 2554 221 2886 234
rect 3034 266 3366 279
rect 3034 234 3044 266
rect 3116 234 3284 266
rect 3356 234 3366 266
rect 3034 221 3366 234
rect 3514 266 3846 279
rect 3514 234 3524 266
rect 3596 234 3764 266
rect 3836 234 3846 266
rect 3514 221 3846 234
rect 3994 266 4326 279
rect 3994 234 4004 266
rect 4076 234 4244 266
rect 4316 234 4326 266
rect 3994 221 4326 234
rect 4474 266 4806 279
rect 4474 234 4484 266
rect 4556 234 4724 266
rect 4796 234 4806 266
rect 4474 221 4806 234
rect 4954 266 5286 279
rect 4954 234 4964 266
rect 5036 234 5204 266
rect 5276 234 5286 266
rect 4954 221 5286 234
rect 5434 266 5766 279
rect 5434 234 5444 266
rect 5516 234 5684 266
rect 5756 234 5766 266
rect 5434 221 5766 234
rect 5914 266 6246 279
rect 5914 234 5924 266
rect 5996 234 6164 266
rect 6236 234 6246 266
rect 5914 221 6246 234
rect 6394 266 6726 279
rect 6394 234 6404 266
rect 6476 234 6644 266
rect 6716 234 6726 266
rect 6394 221 6726 234
rect 6874 266 7206 279
rect 6874 234 6884 266
rect 6956 234 7124 266
rect 7196 234 7206 266
rect 6874 221 7206 234
rect 7354 266 7686 279
rect 7354 234 7364 266
rect 7436 234 7604 266
rect 7676 234 7686 266
rect 7354 221 7686 234
rect 7834 270 7926 290
rect 7834 266 7860 270
rect 7900 266 7926 270
rect 7834 234 7844 266
rect 7916 234 7926 266
rect 7834 230 7860 234
rect 7900 230 7926 234
rect 7834 210 7926 230
rect 8890 100 8930 2204
rect 9186 2200 9195 2204
rect 9235 2200 9246 2204
rect 9186 2199 9246 2200
rect 9199 2150 9246 2199
rect 9390 100 9430 2204
rect 9530 100 9570 2204
rect 9826 2200 9835 2204
rect 9875 2200 9886 2204
rect 9826 2199 9886 2200
rect 9839 2150 9886 2199
rect 10030 100 10070 2204
rect 10170 100 10210 2204
rect 10354 2200 10365 2204
rect 10405 2200 10414 2240
rect 10354 2199 10414 2200
rect 10466 2240 10524 2241
rect 10466 2200 10475 2240
rect 10515 2236 10524 2240
rect 11106 2240 11164 2241
rect 11106 2236 11115 2240
rect 11155 2236 11164 2240
rect 11746 2240 11804 2241
rect 11746 2236 11755 2240
rect 11795 2236 11804 2240
rect 10526 2204 10536 2236
rect 10664 2204 10674 2236
rect 10706 2204 10716 2236
rect 10804 2204 10814 2236
rect 10846 2204 10856 2236
rect 10984 2204 10994 2236
rect 11026 2204 11115 2236
rect 11166 2204 11176 2236
rect 11304 2204 11314 2236
rect 11346 2204 11356 2236
rect 11444 2204 11454 2236
rect 11486 2204 11496 2236
rect 11624 2204 11634 2236
rect 11666 2204 11755 2236
rect 11806 2204 11816 2236
rect 11944 2204 11954 2236
rect 11986 2204 11996 2236
rect 10515 2200 10526 2204
rect 10466 2199 10526 2200
rect 10354 2150 10401 2199
rect 10479 2150 10526 2199
rect 10670 100 10710 2204
rect 10810 100 10850 2204
rect 11106 2200 11115 2204
rect 11155 2200 11166 2204
rect 11106 2199 11166 2200
rect 11119 2150 11166 2199
rect 11310 100 11350 2204
rect 11450 100 11490 2204
rect 11746 2200 11755 2204
rect 11795 2200 11806 2204
rect 11746 2199 11806 2200
rect 11759 2150 11806 2199
rect 11950 100 11990 2204
rect 12079 264 12089 2236
rect 12121 264 12131 2236
rect 14155 264 14165 2236
rect 14197 264 14207 2236
rect 14285 264 14295 2236
rect 14327 264 14337 2236
rect 16361 264 16371 2236
rect 16403 264 16413 2236
rect 12085 100 12125 264
rect 14161 100 14201 264
rect 14291 100 14331 264
rect 16367 100 16407 264
rect 0 66 16572 100
rect 0 34 80 66
rect 8000 34 8160 66
rect 16492 34 16572 66
rect 0 0 16572 34
<< via1 >>
rect 8340 5066 8380 5070
rect 8340 5034 8380 5066
rect 8340 5030 8380 5034
rect 8555 2864 8574 2900
rect 8574 2864 8595 2900
rect 9195 2864 9214 2900
rect 9214 2864 9235 2900
rect 9835 2864 9854 2900
rect 9854 2864 9875 2900
rect 10365 2864 10386 2900
rect 10386 2864 10405 2900
rect 8555 2860 8595 2864
rect 9195 2860 9235 2864
rect 9835 2860 9875 2864
rect 10365 2860 10405 2864
rect 10475 2864 10494 2900
rect 10494 2864 10515 2900
rect 11115 2864 11134 2900
rect 11134 2864 11155 2900
rect 11755 2864 11774 2900
rect 11774 2864 11795 2900
rect 10475 2860 10515 2864
rect 11115 2860 11155 2864
rect 11755 2860 11795 2864
rect 8660 2790 8700 2813
rect 8980 2790 9020 2813
rect 9300 2790 9340 2813
rect 9620 2790 9660 2813
rect 9940 2790 9980 2813
rect 10260 2790 10300 2813
rect 10580 2790 10620 2813
rect 10900 2790 10940 2813
rect 11220 2790 11260 2813
rect 11540 2790 11580 2813
rect 11860 2790 11900 2813
rect 13123 2790 13163 2813
rect 15329 2790 15369 2813
rect 8660 2773 8700 2790
rect 8980 2773 9020 2790
rect 9300 2773 9340 2790
rect 9620 2773 9660 2790
rect 9940 2773 9980 2790
rect 10260 2773 10300 2790
rect 10580 2773 10620 2790
rect 10900 2773 10940 2790
rect 11220 2773 11260 2790
rect 11540 2773 11580 2790
rect 11860 2773 11900 2790
rect 13123 2773 13163 2790
rect 15329 2773 15369 2790
rect 8340 2310 8380 2327
rect 8660 2310 8700 2327
rect 8980 2310 9020 2327
rect 9300 2310 9340 2327
rect 9620 2310 9660 2327
rect 9940 2310 9980 2327
rect 10260 2310 10300 2327
rect 10580 2310 10620 2327
rect 10900 2310 10940 2327
rect 11220 2310 11260 2327
rect 11540 2310 11580 2327
rect 11860 2310 11900 2327
rect 13123 2310 13163 2327
rect 15329 2310 15369 2327
rect 8340 2287 8380 2310
rect 8660 2287 8700 2310
rect 8980 2287 9020 2310
rect 9300 2287 9340 2310
rect 9620 2287 9660 2310
rect 9940 2287 9980 2310
rect 10260 2287 10300 2310
rect 10580 2287 10620 2310
rect 10900 2287 10940 2310
rect 11220 2287 11260 2310
rect 11540 2287 11580 2310
rect 11860 2287 11900 2310
rect 13123 2287 13163 2310
rect 15329 2287 15369 2310
rect 8235 2236 8275 2240
rect 8555 2236 8595 2240
rect 8765 2236 8805 2240
rect 8235 2200 8254 2236
rect 8254 2200 8275 2236
rect 8555 2200 8574 2236
rect 8574 2200 8595 2236
rect 660 1778 700 1782
rect 660 1746 700 1778
rect 660 1742 700 1746
rect 8765 2200 8786 2236
rect 8786 2200 8805 2236
rect 9195 2236 9235 2240
rect 9835 2236 9875 2240
rect 10365 2236 10405 2240
rect 9195 2204 9214 2236
rect 9214 2204 9235 2236
rect 9835 2204 9854 2236
rect 9854 2204 9875 2236
rect 10365 2204 10386 2236
rect 10386 2204 10405 2236
rect 7860 266 7900 270
rect 7860 234 7900 266
rect 7860 230 7900 234
rect 9195 2200 9235 2204
rect 9835 2200 9875 2204
rect 10365 2200 10405 2204
rect 10475 2236 10515 2240
rect 11115 2236 11155 2240
rect 11755 2236 11795 2240
rect 10475 2204 10494 2236
rect 10494 2204 10515 2236
rect 11115 2204 11134 2236
rect 11134 2204 11155 2236
rect 11755 2204 11774 2236
rect 11774 2204 11795 2236
rect 10475 2200 10515 2204
rect 11115 2200 11155 2204
rect 11755 2200 11795 2204
<< metal2 >>
rect 8331 5070 8389 5079
rect 8331 5030 8340 5070
rect 8380 5030 8389 5070
rect 651 2612 709 2621
rect 651 2572 660 2612
rect 700 2572 709 2612
rect 651 1782 709 2572
rect 651 1742 660 1782
rect 700 1742 709 1782
rect 651 1733 709 1742
rect 7851 2528 7909 2537
rect 7851 2488 7860 2528
rect 7900 2488 7909 2528
rect 7851 270 7909 2488
rect 8226 2528 8284 2537
rect 8226 2488 8235 2528
rect 8275 2488 8284 2528
rect 8226 2240 8284 2488
rect 8331 2327 8389 5030
rect 8331 2287 8340 2327
rect 8380 2287 8389 2327
rect 8331 2278 8389 2287
rect 8546 2900 8604 2909
rect 8546 2860 8555 2900
rect 8595 2860 8604 2900
rect 8546 2696 8604 2860
rect 9186 2900 9244 2909
rect 9186 2860 9195 2900
rect 9235 2860 9244 2900
rect 8546 2656 8555 2696
rect 8595 2656 8604 2696
rect 8226 2200 8235 2240
rect 8275 2200 8284 2240
rect 8226 2191 8284 2200
rect 8546 2240 8604 2656
rect 8651 2813 8709 2822
rect 8651 2773 8660 2813
rect 8700 2773 8709 2813
rect 8651 2696 8709 2773
rect 8651 2656 8660 2696
rect 8700 2656 8709 2696
rect 8651 2647 8709 2656
rect 8971 2813 9029 2822
rect 8971 2773 8980 2813
rect 9020 2773 9029 2813
rect 8971 2696 9029 2773
rect 8971 2656 8980 2696
rect 9020 2656 9029 2696
rect 8971 2647 9029 2656
rect 8756 2612 8814 2621
rect 8756 2572 8765 2612
rect 8805 2572 8814 2612
rect 8651 2360 8709 2369
rect 8651 2287 8660 2360
rect 8700 2287 8709 2360
rect 8651 2240 8709 2287
rect 8756 2240 8814 2572
rect 8971 2444 9029 2453
rect 8971 2404 8980 2444
rect 9020 2404 9029 2444
rect 8971 2327 9029 2404
rect 8971 2287 8980 2327
rect 9020 2287 9029 2327
rect 8971 2278 9029 2287
rect 9186 2444 9244 2860
rect 9826 2900 9884 2909
rect 9826 2860 9835 2900
rect 9875 2860 9884 2900
rect 9291 2813 9349 2822
rect 9291 2773 9300 2813
rect 9340 2773 9349 2813
rect 9291 2696 9349 2773
rect 9291 2656 9300 2696
rect 9340 2656 9349 2696
rect 9291 2647 9349 2656
rect 9611 2813 9669 2822
rect 9611 2773 9620 2813
rect 9660 2773 9669 2813
rect 9611 2696 9669 2773
rect 9611 2656 9620 2696
rect 9660 2656 9669 2696
rect 9611 2647 9669 2656
rect 9186 2404 9195 2444
rect 9235 2404 9244 2444
rect 8546 2200 8555 2240
rect 8595 2200 8604 2240
rect 8546 2191 8604 2200
rect 8756 2200 8765 2240
rect 8805 2200 8814 2240
rect 8756 2191 8814 2200
rect 9186 2240 9244 2404
rect 9291 2444 9349 2453
rect 9291 2404 9300 2444
rect 9340 2404 9349 2444
rect 9291 2327 9349 2404
rect 9291 2287 9300 2327
rect 9340 2287 9349 2327
rect 9291 2278 9349 2287
rect 9611 2444 9669 2453
rect 9611 2404 9620 2444
rect 9660 2404 9669 2444
rect 9611 2327 9669 2404
rect 9611 2287 9620 2327
rect 9660 2287 9669 2327
rect 9611 2278 9669 2287
rect 9826 2444 9884 2860
rect 10356 2900 10414 2909
rect 10356 2860 10365 2900
rect 10405 2860 10414 2900
rect 9931 2813 9989 2822
rect 9931 2773 9940 2813
rect 9980 2773 9989 2813
rect 9931 2696 9989 2773
rect 9931 2656 9940 2696
rect 9980 2656 9989 2696
rect 9931 2647 9989 2656
rect 10251 2813 10309 2822
rect 10251 2773 10260 2813
rect 10300 2773 10309 2813
rect 10251 2696 10309 2773
rect 10251 2656 10260 2696
rect 10300 2656 10309 2696
rect 10251 2647 10309 2656
rect 9826 2404 9835 2444
rect 9875 2404 9884 2444
rect 9186 2200 9195 2240
rect 9235 2200 9244 2240
rect 9186 2191 9244 2200
rect 9826 2240 9884 2404
rect 9931 2444 9989 2453
rect 9931 2404 9940 2444
rect 9980 2404 9989 2444
rect 9931 2327 9989 2404
rect 9931 2287 9940 2327
rect 9980 2287 9989 2327
rect 9931 2278 9989 2287
rect 10251 2444 10309 2453
rect 10251 2404 10260 2444
rect 10300 2404 10309 2444
rect 10251 2327 10309 2404
rect 10251 2287 10260 2327
rect 10300 2287 10309 2327
rect 10251 2278 10309 2287
rect 10356 2444 10414 2860
rect 10356 2404 10365 2444
rect 10405 2404 10414 2444
rect 9826 2200 9835 2240
rect 9875 2200 9884 2240
rect 9826 2191 9884 2200
rect 10356 2240 10414 2404
rect 10356 2200 10365 2240
rect 10405 2200 10414 2240
rect 10356 2191 10414 2200
rect 10466 2900 10524 2909
rect 10466 2860 10475 2900
rect 10515 2860 10524 2900
rect 11106 2900 11164 2909
rect 11106 2860 11115 2900
rect 11155 2860 11164 2900
rect 11746 2900 11804 2909
rect 11746 2860 11755 2900
rect 11795 2860 11804 2900
rect 10466 2780 10524 2860
rect 10466 2740 10475 2780
rect 10515 2740 10524 2780
rect 10466 2240 10524 2740
rect 10571 2813 10629 2860
rect 10571 2740 10580 2813
rect 10620 2740 10629 2813
rect 10571 2731 10629 2740
rect 10891 2813 10949 2860
rect 10891 2740 10900 2813
rect 10940 2740 10949 2813
rect 10891 2731 10949 2740
rect 11106 2780 11164 2860
rect 11106 2740 11115 2780
rect 11155 2740 11164 2780
rect 10571 2444 10629 2453
rect 10571 2404 10580 2444
rect 10620 2404 10629 2444
rect 10571 2327 10629 2404
rect 10571 2287 10580 2327
rect 10620 2287 10629 2327
rect 10571 2278 10629 2287
rect 10891 2444 10949 2453
rect 10891 2404 10900 2444
rect 10940 2404 10949 2444
rect 10891 2327 10949 2404
rect 10891 2287 10900 2327
rect 10940 2287 10949 2327
rect 10891 2278 10949 2287
rect 10466 2200 10475 2240
rect 10515 2200 10524 2240
rect 10466 2191 10524 2200
rect 11106 2240 11164 2740
rect 11211 2813 11269 2860
rect 11211 2740 11220 2813
rect 11260 2740 11269 2813
rect 11211 2731 11269 2740
rect 11531 2813 11589 2860
rect 11531 2740 11540 2813
rect 11580 2740 11589 2813
rect 11531 2731 11589 2740
rect 11746 2780 11804 2860
rect 11746 2740 11755 2780
rect 11795 2740 11804 2780
rect 11211 2444 11269 2453
rect 11211 2404 11220 2444
rect 11260 2404 11269 2444
rect 11211 2327 11269 2404
rect 11211 2287 11220 2327
rect 11260 2287 11269 2327
rect 11211 2278 11269 2287
rect 11531 2444 11589 2453
rect 11531 2404 11540 2444
rect 11580 2404 11589 2444
rect 11531 2327 11589 2404
rect 11531 2287 11540 2327
rect 11580 2287 11589 2327
rect 11531 2278 11589 2287
rect 11106 2200 11115 2240
rect 11155 2200 11164 2240
rect 11106 2191 11164 2200
rect 11746 2240 11804 2740
rect 11851 2813 11909 2860
rect 11851 2740 11860 2813
rect 11900 2740 11909 2813
rect 11851 2731 11909 2740
rect 13114 2813 13172 2860
rect 13114 2740 13123 2813
rect 13163 2740 13172 2813
rect 13114 2731 13172 2740
rect 15320 2813 15378 2860
rect 15320 2740 15329 2813
rect 15369 2740 15378 2813
rect 15320 2731 15378 2740
rect 11851 2444 11909 2453
rect 11851 2404 11860 2444
rect 11900 2404 11909 2444
rect 11851 2327 11909 2404
rect 11851 2287 11860 2327
rect 11900 2287 11909 2327
rect 11851 2278 11909 2287
rect 13114 2444 13172 2453
rect 13114 2404 13123 2444
rect 13163 2404 13172 2444
rect 13114 2327 13172 2404
rect 13114 2287 13123 2327
rect 13163 2287 13172 2327
rect 13114 2278 13172 2287
rect 15320 2444 15378 2453
rect 15320 2404 15329 2444
rect 15369 2404 15378 2444
rect 15320 2327 15378 2404
rect 15320 2287 15329 2327
rect 15369 2287 15378 2327
rect 15320 2278 15378 2287
rect 11746 2200 11755 2240
rect 11795 2200 11804 2240
rect 11746 2191 11804 2200
rect 7851 230 7860 270
rect 7900 230 7909 270
rect 7851 221 7909 230
<< via2 >>
rect 660 2572 700 2612
rect 7860 2488 7900 2528
rect 8235 2488 8275 2528
rect 8555 2656 8595 2696
rect 8660 2656 8700 2696
rect 8980 2656 9020 2696
rect 8765 2572 8805 2612
rect 8660 2327 8700 2360
rect 8660 2320 8700 2327
rect 8980 2404 9020 2444
rect 9300 2656 9340 2696
rect 9620 2656 9660 2696
rect 9195 2404 9235 2444
rect 9300 2404 9340 2444
rect 9620 2404 9660 2444
rect 9940 2656 9980 2696
rect 10260 2656 10300 2696
rect 9835 2404 9875 2444
rect 9940 2404 9980 2444
rect 10260 2404 10300 2444
rect 10365 2404 10405 2444
rect 10475 2740 10515 2780
rect 10580 2773 10620 2780
rect 10580 2740 10620 2773
rect 10900 2773 10940 2780
rect 10900 2740 10940 2773
rect 11115 2740 11155 2780
rect 10580 2404 10620 2444
rect 10900 2404 10940 2444
rect 11220 2773 11260 2780
rect 11220 2740 11260 2773
rect 11540 2773 11580 2780
rect 11540 2740 11580 2773
rect 11755 2740 11795 2780
rect 11220 2404 11260 2444
rect 11540 2404 11580 2444
rect 11860 2773 11900 2780
rect 11860 2740 11900 2773
rect 13123 2773 13163 2780
rect 13123 2740 13163 2773
rect 15329 2773 15369 2780
rect 15329 2740 15369 2773
rect 11860 2404 11900 2444
rect 13123 2404 13163 2444
rect 15329 2404 15369 2444
<< metal3 >>
rect 10466 2740 10475 2780
rect 10515 2740 10580 2780
rect 10620 2740 10900 2780
rect 10940 2740 11115 2780
rect 11155 2740 11220 2780
rect 11260 2740 11540 2780
rect 11580 2740 11755 2780
rect 11795 2740 11860 2780
rect 11900 2740 13123 2780
rect 13163 2740 15329 2780
rect 15369 2740 16572 2780
rect 8546 2656 8555 2696
rect 8595 2656 8660 2696
rect 8700 2656 8980 2696
rect 9020 2656 9300 2696
rect 9340 2656 9620 2696
rect 9660 2656 9940 2696
rect 9980 2656 10260 2696
rect 10300 2656 10309 2696
rect 651 2572 660 2612
rect 700 2572 8765 2612
rect 8805 2572 8814 2612
rect 7851 2488 7860 2528
rect 7900 2488 8235 2528
rect 8275 2488 8284 2528
rect 8971 2404 8980 2444
rect 9020 2404 9195 2444
rect 9235 2404 9300 2444
rect 9340 2404 9620 2444
rect 9660 2404 9835 2444
rect 9875 2404 9940 2444
rect 9980 2404 10260 2444
rect 10300 2404 10365 2444
rect 10405 2404 10580 2444
rect 10620 2404 10900 2444
rect 10940 2404 11220 2444
rect 11260 2404 11540 2444
rect 11580 2404 11860 2444
rect 11900 2404 13123 2444
rect 13163 2404 15329 2444
rect 15369 2404 16572 2444
rect 0 2320 8660 2360
rect 8700 2320 8709 2360
<< labels >>
rlabel metal3 0 2320 60 2360 0 vctrl
port 1 nsew
rlabel metal3 16512 2404 16572 2444 0 vcn
port 2 nsew
rlabel metal3 16512 2740 16572 2780 0 vcp
port 3 nsew
rlabel metal1 0 5000 100 5100 0 vdd
port 4 nsew
rlabel metal1 0 0 100 100 0 vss
port 5 nsew
<< end >>
