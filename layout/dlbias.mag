magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797893740
<< nwell >>
rect 4480 2730 12972 5130
<< nmos >>
rect 4708 2050 4812 2250
rect 5028 1450 5132 2250
rect 5348 2190 5452 2250
rect 5668 2190 5772 2250
rect 5988 2190 6092 2250
rect 6308 2190 6412 2250
rect 6628 2190 6732 2250
rect 6948 2190 7052 2250
rect 7268 2190 7372 2250
rect 7588 2190 7692 2250
rect 7908 2190 8012 2250
rect 8228 2190 8332 2250
rect 8543 250 10543 2250
rect 10749 250 12749 2250
<< pmos >>
rect 5028 2850 5132 4450
rect 5348 2850 5452 4450
rect 5668 2850 5772 4450
rect 5988 2850 6092 4450
rect 6308 2850 6412 4450
rect 6628 2850 6732 4450
rect 6948 2850 7052 2970
rect 7268 2850 7372 2970
rect 7588 2850 7692 2970
rect 7908 2850 8012 2970
rect 8228 2850 8332 2970
rect 8543 2850 10543 4850
rect 10749 2850 12749 4850
<< ndiff >>
rect 4640 2236 4708 2250
rect 4640 2064 4654 2236
rect 4686 2064 4708 2236
rect 4640 2050 4708 2064
rect 4812 2236 4880 2250
rect 4812 2064 4834 2236
rect 4866 2064 4880 2236
rect 4812 2050 4880 2064
rect 4960 2236 5028 2250
rect 4960 1464 4974 2236
rect 5006 1464 5028 2236
rect 4960 1450 5028 1464
rect 5132 2236 5200 2250
rect 5132 1464 5154 2236
rect 5186 1464 5200 2236
rect 5280 2236 5348 2250
rect 5280 2204 5294 2236
rect 5326 2204 5348 2236
rect 5280 2190 5348 2204
rect 5452 2236 5520 2250
rect 5452 2204 5474 2236
rect 5506 2204 5520 2236
rect 5452 2190 5520 2204
rect 5600 2236 5668 2250
rect 5600 2204 5614 2236
rect 5646 2204 5668 2236
rect 5600 2190 5668 2204
rect 5772 2236 5840 2250
rect 5772 2204 5794 2236
rect 5826 2204 5840 2236
rect 5772 2190 5840 2204
rect 5920 2236 5988 2250
rect 5920 2204 5934 2236
rect 5966 2204 5988 2236
rect 5920 2190 5988 2204
rect 6092 2236 6160 2250
rect 6092 2204 6114 2236
rect 6146 2204 6160 2236
rect 6092 2190 6160 2204
rect 6240 2236 6308 2250
rect 6240 2204 6254 2236
rect 6286 2204 6308 2236
rect 6240 2190 6308 2204
rect 6412 2236 6480 2250
rect 6412 2204 6434 2236
rect 6466 2204 6480 2236
rect 6412 2190 6480 2204
rect 6560 2236 6628 2250
rect 6560 2204 6574 2236
rect 6606 2204 6628 2236
rect 6560 2190 6628 2204
rect 6732 2236 6800 2250
rect 6732 2204 6754 2236
rect 6786 2204 6800 2236
rect 6732 2190 6800 2204
rect 6880 2236 6948 2250
rect 6880 2204 6894 2236
rect 6926 2204 6948 2236
rect 6880 2190 6948 2204
rect 7052 2236 7120 2250
rect 7052 2204 7074 2236
rect 7106 2204 7120 2236
rect 7052 2190 7120 2204
rect 7200 2236 7268 2250
rect 7200 2204 7214 2236
rect 7246 2204 7268 2236
rect 7200 2190 7268 2204
rect 7372 2236 7440 2250
rect 7372 2204 7394 2236
rect 7426 2204 7440 2236
rect 7372 2190 7440 2204
rect 7520 2236 7588 2250
rect 7520 2204 7534 2236
rect 7566 2204 7588 2236
rect 7520 2190 7588 2204
rect 7692 2236 7760 2250
rect 7692 2204 7714 2236
rect 7746 2204 7760 2236
rect 7692 2190 7760 2204
rect 7840 2236 7908 2250
rect 7840 2204 7854 2236
rect 7886 2204 7908 2236
rect 7840 2190 7908 2204
rect 8012 2236 8080 2250
rect 8012 2204 8034 2236
rect 8066 2204 8080 2236
rect 8012 2190 8080 2204
rect 8160 2236 8228 2250
rect 8160 2204 8174 2236
rect 8206 2204 8228 2236
rect 8160 2190 8228 2204
rect 8332 2236 8400 2250
rect 8332 2204 8354 2236
rect 8386 2204 8400 2236
rect 8332 2190 8400 2204
rect 8475 2236 8543 2250
rect 5132 1450 5200 1464
rect 8475 264 8489 2236
rect 8521 264 8543 2236
rect 8475 250 8543 264
rect 10543 2236 10611 2250
rect 10543 264 10565 2236
rect 10597 264 10611 2236
rect 10543 250 10611 264
rect 10681 2236 10749 2250
rect 10681 264 10695 2236
rect 10727 264 10749 2236
rect 10681 250 10749 264
rect 12749 2236 12817 2250
rect 12749 264 12771 2236
rect 12803 264 12817 2236
rect 12749 250 12817 264
<< pdiff >>
rect 8475 4836 8543 4850
rect 4960 4436 5028 4450
rect 4960 2864 4974 4436
rect 5006 2864 5028 4436
rect 4960 2850 5028 2864
rect 5132 4436 5200 4450
rect 5132 2864 5154 4436
rect 5186 2864 5200 4436
rect 5132 2850 5200 2864
rect 5280 4436 5348 4450
rect 5280 2864 5294 4436
rect 5326 2864 5348 4436
rect 5280 2850 5348 2864
rect 5452 4436 5520 4450
rect 5452 2864 5474 4436
rect 5506 2864 5520 4436
rect 5452 2850 5520 2864
rect 5600 4436 5668 4450
rect 5600 2864 5614 4436
rect 5646 2864 5668 4436
rect 5600 2850 5668 2864
rect 5772 4436 5840 4450
rect 5772 2864 5794 4436
rect 5826 2864 5840 4436
rect 5772 2850 5840 2864
rect 5920 4436 5988 4450
rect 5920 2864 5934 4436
rect 5966 2864 5988 4436
rect 5920 2850 5988 2864
rect 6092 4436 6160 4450
rect 6092 2864 6114 4436
rect 6146 2864 6160 4436
rect 6092 2850 6160 2864
rect 6240 4436 6308 4450
rect 6240 2864 6254 4436
rect 6286 2864 6308 4436
rect 6240 2850 6308 2864
rect 6412 4436 6480 4450
rect 6412 2864 6434 4436
rect 6466 2864 6480 4436
rect 6412 2850 6480 2864
rect 6560 4436 6628 4450
rect 6560 2864 6574 4436
rect 6606 2864 6628 4436
rect 6560 2850 6628 2864
rect 6732 4436 6800 4450
rect 6732 2864 6754 4436
rect 6786 2864 6800 4436
rect 6732 2850 6800 2864
rect 6880 2956 6948 2970
rect 6880 2864 6894 2956
rect 6926 2864 6948 2956
rect 6880 2850 6948 2864
rect 7052 2956 7120 2970
rect 7052 2864 7074 2956
rect 7106 2864 7120 2956
rect 7052 2850 7120 2864
rect 7200 2956 7268 2970
rect 7200 2864 7214 2956
rect 7246 2864 7268 2956
rect 7200 2850 7268 2864
rect 7372 2956 7440 2970
rect 7372 2864 7394 2956
rect 7426 2864 7440 2956
rect 7372 2850 7440 2864
rect 7520 2956 7588 2970
rect 7520 2864 7534 2956
rect 7566 2864 7588 2956
rect 7520 2850 7588 2864
rect 7692 2956 7760 2970
rect 7692 2864 7714 2956
rect 7746 2864 7760 2956
rect 7692 2850 7760 2864
rect 7840 2956 7908 2970
rect 7840 2864 7854 2956
rect 7886 2864 7908 2956
rect 7840 2850 7908 2864
rect 8012 2956 8080 2970
rect 8012 2864 8034 2956
rect 8066 2864 8080 2956
rect 8012 2850 8080 2864
rect 8160 2956 8228 2970
rect 8160 2864 8174 2956
rect 8206 2864 8228 2956
rect 8160 2850 8228 2864
rect 8332 2956 8400 2970
rect 8332 2864 8354 2956
rect 8386 2864 8400 2956
rect 8332 2850 8400 2864
rect 8475 2864 8489 4836
rect 8521 2864 8543 4836
rect 8475 2850 8543 2864
rect 10543 4836 10611 4850
rect 10543 2864 10565 4836
rect 10597 2864 10611 4836
rect 10543 2850 10611 2864
rect 10681 4836 10749 4850
rect 10681 2864 10695 4836
rect 10727 2864 10749 4836
rect 10681 2850 10749 2864
rect 12749 4836 12817 4850
rect 12749 2864 12771 4836
rect 12803 2864 12817 4836
rect 12749 2850 12817 2864
<< ndiffc >>
rect 4654 2064 4686 2236
rect 4834 2064 4866 2236
rect 4974 1464 5006 2236
rect 5154 1464 5186 2236
rect 5294 2204 5326 2236
rect 5474 2204 5506 2236
rect 5614 2204 5646 2236
rect 5794 2204 5826 2236
rect 5934 2204 5966 2236
rect 6114 2204 6146 2236
rect 6254 2204 6286 2236
rect 6434 2204 6466 2236
rect 6574 2204 6606 2236
rect 6754 2204 6786 2236
rect 6894 2204 6926 2236
rect 7074 2204 7106 2236
rect 7214 2204 7246 2236
rect 7394 2204 7426 2236
rect 7534 2204 7566 2236
rect 7714 2204 7746 2236
rect 7854 2204 7886 2236
rect 8034 2204 8066 2236
rect 8174 2204 8206 2236
rect 8354 2204 8386 2236
rect 8489 264 8521 2236
rect 10565 264 10597 2236
rect 10695 264 10727 2236
rect 12771 264 12803 2236
<< pdiffc >>
rect 4974 2864 5006 4436
rect 5154 2864 5186 4436
rect 5294 2864 5326 4436
rect 5474 2864 5506 4436
rect 5614 2864 5646 4436
rect 5794 2864 5826 4436
rect 5934 2864 5966 4436
rect 6114 2864 6146 4436
rect 6254 2864 6286 4436
rect 6434 2864 6466 4436
rect 6574 2864 6606 4436
rect 6754 2864 6786 4436
rect 6894 2864 6926 2956
rect 7074 2864 7106 2956
rect 7214 2864 7246 2956
rect 7394 2864 7426 2956
rect 7534 2864 7566 2956
rect 7714 2864 7746 2956
rect 7854 2864 7886 2956
rect 8034 2864 8066 2956
rect 8174 2864 8206 2956
rect 8354 2864 8386 2956
rect 8489 2864 8521 4836
rect 10565 2864 10597 4836
rect 10695 2864 10727 4836
rect 12771 2864 12803 4836
<< psubdiff >>
rect 66 66 4414 80
rect 66 34 80 66
rect 4400 34 4414 66
rect 66 20 4414 34
rect 4546 66 12906 80
rect 4546 34 4560 66
rect 12892 34 12906 66
rect 4546 20 12906 34
<< nsubdiff >>
rect 4546 5066 12906 5080
rect 4546 5034 4560 5066
rect 12892 5034 12906 5066
rect 4546 5020 12906 5034
<< psubdiffcont >>
rect 80 34 4400 66
rect 4560 34 12892 66
<< nsubdiffcont >>
rect 4560 5034 12892 5066
<< poly >>
rect 8543 4850 10543 4886
rect 10749 4850 12749 4886
rect 5028 4450 5132 4486
rect 5348 4450 5452 4486
rect 5668 4450 5772 4486
rect 5988 4450 6092 4486
rect 6308 4450 6412 4486
rect 6628 4450 6732 4486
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
rect 6948 2970 7052 3006
rect 7268 2970 7372 3006
rect 7588 2970 7692 3006
rect 7908 2970 8012 3006
rect 8228 2970 8332 3006
rect 5028 2822 5132 2850
rect 5028 2790 5042 2822
rect 5118 2790 5132 2822
rect 5028 2776 5132 2790
rect 5348 2822 5452 2850
rect 5348 2790 5362 2822
rect 5438 2790 5452 2822
rect 5348 2776 5452 2790
rect 5668 2822 5772 2850
rect 5668 2790 5682 2822
rect 5758 2790 5772 2822
rect 5668 2776 5772 2790
rect 5988 2822 6092 2850
rect 5988 2790 6002 2822
rect 6078 2790 6092 2822
rect 5988 2776 6092 2790
rect 6308 2822 6412 2850
rect 6308 2790 6322 2822
rect 6398 2790 6412 2822
rect 6308 2776 6412 2790
rect 6628 2822 6732 2850
rect 6628 2790 6642 2822
rect 6718 2790 6732 2822
rect 6628 2776 6732 2790
rect 6948 2822 7052 2850
rect 6948 2790 6962 2822
rect 7038 2790 7052 2822
rect 6948 2776 7052 2790
rect 7268 2822 7372 2850
rect 7268 2790 7282 2822
rect 7358 2790 7372 2822
rect 7268 2776 7372 2790
rect 7588 2822 7692 2850
rect 7588 2790 7602 2822
rect 7678 2790 7692 2822
rect 7588 2776 7692 2790
rect 7908 2822 8012 2850
rect 7908 2790 7922 2822
rect 7998 2790 8012 2822
rect 7908 2776 8012 2790
rect 8228 2822 8332 2850
rect 8228 2790 8242 2822
rect 8318 2790 8332 2822
rect 8228 2776 8332 2790
rect 8543 2822 10543 2850
rect 8543 2790 8557 2822
rect 10529 2790 10543 2822
rect 8543 2776 10543 2790
rect 10749 2822 12749 2850
rect 10749 2790 10763 2822
rect 12735 2790 12749 2822
rect 10749 2776 12749 2790
rect 4708 2310 4812 2324
rect 4708 2278 4722 2310
rect 4798 2278 4812 2310
rect 4708 2250 4812 2278
rect 5028 2310 5132 2324
rect 5028 2278 5042 2310
rect 5118 2278 5132 2310
rect 5028 2250 5132 2278
rect 5348 2310 5452 2324
rect 5348 2278 5362 2310
rect 5438 2278 5452 2310
rect 5348 2250 5452 2278
rect 5668 2310 5772 2324
rect 5668 2278 5682 2310
rect 5758 2278 5772 2310
rect 5668 2250 5772 2278
rect 5988 2310 6092 2324
rect 5988 2278 6002 2310
rect 6078 2278 6092 2310
rect 5988 2250 6092 2278
rect 6308 2310 6412 2324
rect 6308 2278 6322 2310
rect 6398 2278 6412 2310
rect 6308 2250 6412 2278
rect 6628 2310 6732 2324
rect 6628 2278 6642 2310
rect 6718 2278 6732 2310
rect 6628 2250 6732 2278
rect 6948 2310 7052 2324
rect 6948 2278 6962 2310
rect 7038 2278 7052 2310
rect 6948 2250 7052 2278
rect 7268 2310 7372 2324
rect 7268 2278 7282 2310
rect 7358 2278 7372 2310
rect 7268 2250 7372 2278
rect 7588 2310 7692 2324
rect 7588 2278 7602 2310
rect 7678 2278 7692 2310
rect 7588 2250 7692 2278
rect 7908 2310 8012 2324
rect 7908 2278 7922 2310
rect 7998 2278 8012 2310
rect 7908 2250 8012 2278
rect 8228 2310 8332 2324
rect 8228 2278 8242 2310
rect 8318 2278 8332 2310
rect 8228 2250 8332 2278
rect 8543 2310 10543 2324
rect 8543 2278 8557 2310
rect 10529 2278 10543 2310
rect 8543 2250 10543 2278
rect 10749 2310 12749 2324
rect 10749 2278 10763 2310
rect 12735 2278 12749 2310
rect 10749 2250 12749 2278
rect 4708 2014 4812 2050
rect 5348 2154 5452 2190
rect 5668 2154 5772 2190
rect 5988 2154 6092 2190
rect 6308 2154 6412 2190
rect 6628 2154 6732 2190
rect 6948 2154 7052 2190
rect 7268 2154 7372 2190
rect 7588 2154 7692 2190
rect 7908 2154 8012 2190
rect 8228 2154 8332 2190
rect 5028 1414 5132 1450
rect 4230 266 4330 306
rect 4230 234 4244 266
rect 4316 234 4330 266
rect 4230 220 4330 234
rect 8543 214 10543 250
rect 10749 214 12749 250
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
rect 5042 2790 5118 2822
rect 5362 2790 5438 2822
rect 5682 2790 5758 2822
rect 6002 2790 6078 2822
rect 6322 2790 6398 2822
rect 6642 2790 6718 2822
rect 6962 2790 7038 2822
rect 7282 2790 7358 2822
rect 7602 2790 7678 2822
rect 7922 2790 7998 2822
rect 8242 2790 8318 2822
rect 8557 2790 10529 2822
rect 10763 2790 12735 2822
rect 4722 2278 4798 2310
rect 5042 2278 5118 2310
rect 5362 2278 5438 2310
rect 5682 2278 5758 2310
rect 6002 2278 6078 2310
rect 6322 2278 6398 2310
rect 6642 2278 6718 2310
rect 6962 2278 7038 2310
rect 7282 2278 7358 2310
rect 7602 2278 7678 2310
rect 7922 2278 7998 2310
rect 8242 2278 8318 2310
rect 8557 2278 10529 2310
rect 10763 2278 12735 2310
rect 4244 234 4316 266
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
<< metal1 >>
rect 0 5070 12972 5100
rect 0 5066 4740 5070
rect 4780 5066 12972 5070
rect 0 5034 4560 5066
rect 12892 5034 12972 5066
rect 0 5030 4740 5034
rect 4780 5030 12972 5034
rect 0 5000 12972 5030
rect 5150 4436 5190 5000
rect 5290 4436 5330 5000
rect 5790 4436 5830 5000
rect 5930 4436 5970 5000
rect 6430 4436 6470 5000
rect 6570 4436 6610 5000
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
rect 4234 4382 4326 4402
rect 4234 4378 4260 4382
rect 4300 4378 4326 4382
rect 4234 4346 4244 4378
rect 4316 4346 4326 4378
rect 4234 4342 4260 4346
rect 4300 4342 4326 4346
rect 4234 4322 4326 4342
rect 4964 2950 4974 4436
rect 4959 2901 4974 2950
rect 4946 2900 4974 2901
rect 4946 2860 4955 2900
rect 5006 2864 5016 4436
rect 5144 2864 5154 4436
rect 5186 2864 5196 4436
rect 5284 2864 5294 4436
rect 5326 2864 5336 4436
rect 5464 2864 5474 4436
rect 5506 2896 5516 4436
rect 5604 2950 5614 4436
rect 5599 2901 5614 2950
rect 5586 2900 5614 2901
rect 5586 2896 5595 2900
rect 5506 2864 5595 2896
rect 5646 2864 5656 4436
rect 5784 2864 5794 4436
rect 5826 2864 5836 4436
rect 5924 2864 5934 4436
rect 5966 2864 5976 4436
rect 6104 2864 6114 4436
rect 6146 2896 6156 4436
rect 6244 2950 6254 4436
rect 6239 2901 6254 2950
rect 6226 2900 6254 2901
rect 6226 2896 6235 2900
rect 6146 2864 6235 2896
rect 6286 2864 6296 4436
rect 6424 2864 6434 4436
rect 6466 2864 6476 4436
rect 6564 2864 6574 4436
rect 6606 2864 6616 4436
rect 6744 2864 6754 4436
rect 6786 2950 6796 4436
rect 7070 2956 7110 5000
rect 7210 2956 7250 5000
rect 7710 2956 7750 5000
rect 7850 2956 7890 5000
rect 8350 2956 8390 5000
rect 8485 4836 8525 5000
rect 10561 4836 10601 5000
rect 10691 4836 10731 5000
rect 12767 4836 12807 5000
rect 6884 2950 6894 2956
rect 6786 2901 6801 2950
rect 6879 2901 6894 2950
rect 6786 2900 6814 2901
rect 4995 2860 5004 2864
rect 4946 2859 5004 2860
rect 5586 2860 5595 2864
rect 5635 2860 5644 2864
rect 5586 2859 5644 2860
rect 6226 2860 6235 2864
rect 6275 2860 6284 2864
rect 6226 2859 6284 2860
rect 6756 2860 6765 2864
rect 6805 2860 6814 2900
rect 6756 2859 6814 2860
rect 6866 2900 6894 2901
rect 6866 2860 6875 2900
rect 6926 2864 6936 2956
rect 7064 2864 7074 2956
rect 7106 2864 7116 2956
rect 7204 2864 7214 2956
rect 7246 2864 7256 2956
rect 7384 2864 7394 2956
rect 7426 2896 7436 2956
rect 7524 2950 7534 2956
rect 7519 2901 7534 2950
rect 7506 2900 7534 2901
rect 7506 2896 7515 2900
rect 7426 2864 7515 2896
rect 7566 2864 7576 2956
rect 7704 2864 7714 2956
rect 7746 2864 7756 2956
rect 7844 2864 7854 2956
rect 7886 2864 7896 2956
rect 8024 2864 8034 2956
rect 8066 2896 8076 2956
rect 8164 2950 8174 2956
rect 8159 2901 8174 2950
rect 8146 2900 8174 2901
rect 8146 2896 8155 2900
rect 8066 2864 8155 2896
rect 8206 2864 8216 2956
rect 8344 2864 8354 2956
rect 8386 2864 8396 2956
rect 8479 2864 8489 4836
rect 8521 2864 8531 4836
rect 10555 2864 10565 4836
rect 10597 2864 10607 4836
rect 10685 2864 10695 4836
rect 10727 2864 10737 4836
rect 12761 2864 12771 4836
rect 12803 2864 12813 4836
rect 6915 2860 6924 2864
rect 6866 2859 6924 2860
rect 7506 2860 7515 2864
rect 7555 2860 7564 2864
rect 7506 2859 7564 2860
rect 8146 2860 8155 2864
rect 8195 2860 8204 2864
rect 8146 2859 8204 2860
rect 5032 2790 5042 2822
rect 5118 2790 5128 2822
rect 5352 2790 5362 2822
rect 5438 2790 5448 2822
rect 5672 2790 5682 2822
rect 5758 2790 5768 2822
rect 5992 2790 6002 2822
rect 6078 2790 6088 2822
rect 6312 2790 6322 2822
rect 6398 2790 6408 2822
rect 6632 2790 6642 2822
rect 6718 2790 6728 2822
rect 6952 2790 6962 2822
rect 7038 2790 7048 2822
rect 7272 2790 7282 2822
rect 7358 2790 7368 2822
rect 7592 2790 7602 2822
rect 7678 2790 7688 2822
rect 7912 2790 7922 2822
rect 7998 2790 8008 2822
rect 8232 2790 8242 2822
rect 8318 2790 8328 2822
rect 8547 2790 8557 2822
rect 10529 2790 10539 2822
rect 10753 2790 10763 2822
rect 12735 2790 12745 2822
rect 5051 2773 5060 2790
rect 5100 2773 5109 2790
rect 5051 2713 5109 2773
rect 5371 2773 5380 2790
rect 5420 2773 5429 2790
rect 5371 2713 5429 2773
rect 5691 2773 5700 2790
rect 5740 2773 5749 2790
rect 5691 2713 5749 2773
rect 6011 2773 6020 2790
rect 6060 2773 6069 2790
rect 6011 2713 6069 2773
rect 6331 2773 6340 2790
rect 6380 2773 6389 2790
rect 6331 2713 6389 2773
rect 6651 2773 6660 2790
rect 6700 2773 6709 2790
rect 6651 2713 6709 2773
rect 6971 2773 6980 2790
rect 7020 2773 7029 2790
rect 6971 2713 7029 2773
rect 7291 2773 7300 2790
rect 7340 2773 7349 2790
rect 7291 2713 7349 2773
rect 7611 2773 7620 2790
rect 7660 2773 7669 2790
rect 7611 2713 7669 2773
rect 7931 2773 7940 2790
rect 7980 2773 7989 2790
rect 7931 2713 7989 2773
rect 8251 2773 8260 2790
rect 8300 2773 8309 2790
rect 8251 2713 8309 2773
rect 9514 2773 9523 2790
rect 9563 2773 9572 2790
rect 9514 2713 9572 2773
rect 11720 2773 11729 2790
rect 11769 2773 11778 2790
rect 11720 2713 11778 2773
rect 4731 2327 4789 2387
rect 4731 2310 4740 2327
rect 4780 2310 4789 2327
rect 5051 2327 5109 2387
rect 5051 2310 5060 2327
rect 5100 2310 5109 2327
rect 5371 2327 5429 2387
rect 5371 2310 5380 2327
rect 5420 2310 5429 2327
rect 5691 2327 5749 2387
rect 5691 2310 5700 2327
rect 5740 2310 5749 2327
rect 6011 2327 6069 2387
rect 6011 2310 6020 2327
rect 6060 2310 6069 2327
rect 6331 2327 6389 2387
rect 6331 2310 6340 2327
rect 6380 2310 6389 2327
rect 6651 2327 6709 2387
rect 6651 2310 6660 2327
rect 6700 2310 6709 2327
rect 6971 2327 7029 2387
rect 6971 2310 6980 2327
rect 7020 2310 7029 2327
rect 7291 2327 7349 2387
rect 7291 2310 7300 2327
rect 7340 2310 7349 2327
rect 7611 2327 7669 2387
rect 7611 2310 7620 2327
rect 7660 2310 7669 2327
rect 7931 2327 7989 2387
rect 7931 2310 7940 2327
rect 7980 2310 7989 2327
rect 8251 2327 8309 2387
rect 8251 2310 8260 2327
rect 8300 2310 8309 2327
rect 9514 2327 9572 2387
rect 9514 2310 9523 2327
rect 9563 2310 9572 2327
rect 11720 2327 11778 2387
rect 11720 2310 11729 2327
rect 11769 2310 11778 2327
rect 4712 2278 4722 2310
rect 4798 2278 4808 2310
rect 5032 2278 5042 2310
rect 5118 2278 5128 2310
rect 5352 2278 5362 2310
rect 5438 2278 5448 2310
rect 5672 2278 5682 2310
rect 5758 2278 5768 2310
rect 5992 2278 6002 2310
rect 6078 2278 6088 2310
rect 6312 2278 6322 2310
rect 6398 2278 6408 2310
rect 6632 2278 6642 2310
rect 6718 2278 6728 2310
rect 6952 2278 6962 2310
rect 7038 2278 7048 2310
rect 7272 2278 7282 2310
rect 7358 2278 7368 2310
rect 7592 2278 7602 2310
rect 7678 2278 7688 2310
rect 7912 2278 7922 2310
rect 7998 2278 8008 2310
rect 8232 2278 8242 2310
rect 8318 2278 8328 2310
rect 8547 2278 8557 2310
rect 10529 2278 10539 2310
rect 10753 2278 10763 2310
rect 12735 2278 12745 2310
rect 4626 2240 4684 2241
rect 4626 2200 4635 2240
rect 4675 2236 4684 2240
rect 4946 2240 5004 2241
rect 4946 2236 4955 2240
rect 4995 2236 5004 2240
rect 5156 2240 5214 2241
rect 5156 2236 5165 2240
rect 4626 2199 4654 2200
rect 4639 2150 4654 2199
rect 4644 2064 4654 2150
rect 4686 2064 4696 2236
rect 4824 2064 4834 2236
rect 4866 2204 4955 2236
rect 4866 2064 4876 2204
rect 4946 2200 4955 2204
rect 4946 2199 4974 2200
rect 4959 2150 4974 2199
rect 634 1782 726 1802
rect 634 1778 660 1782
rect 700 1778 726 1782
rect 634 1746 644 1778
rect 716 1746 726 1778
rect 634 1742 660 1746
rect 700 1742 726 1746
rect 634 1722 726 1742
rect 4964 1464 4974 2150
rect 5006 1464 5016 2236
rect 5144 1464 5154 2236
rect 5205 2200 5214 2240
rect 5586 2240 5644 2241
rect 5586 2236 5595 2240
rect 5635 2236 5644 2240
rect 6226 2240 6284 2241
rect 6226 2236 6235 2240
rect 6275 2236 6284 2240
rect 6756 2240 6814 2241
rect 6756 2236 6765 2240
rect 5284 2204 5294 2236
rect 5326 2204 5336 2236
rect 5464 2204 5474 2236
rect 5506 2204 5595 2236
rect 5646 2204 5656 2236
rect 5784 2204 5794 2236
rect 5826 2204 5836 2236
rect 5924 2204 5934 2236
rect 5966 2204 5976 2236
rect 6104 2204 6114 2236
rect 6146 2204 6235 2236
rect 6286 2204 6296 2236
rect 6424 2204 6434 2236
rect 6466 2204 6476 2236
rect 6564 2204 6574 2236
rect 6606 2204 6616 2236
rect 6744 2204 6754 2236
rect 5186 2199 5214 2200
rect 5186 2150 5201 2199
rect 5186 1464 5196 2150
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
rect 5290 100 5330 2204
rect 5586 2200 5595 2204
rect 5635 2200 5646 2204
rect 5586 2199 5646 2200
rect 5599 2150 5646 2199
rect 5790 100 5830 2204
rect 5930 100 5970 2204
rect 6226 2200 6235 2204
rect 6275 2200 6286 2204
rect 6226 2199 6286 2200
rect 6239 2150 6286 2199
rect 6430 100 6470 2204
rect 6570 100 6610 2204
rect 6754 2200 6765 2204
rect 6805 2200 6814 2240
rect 6754 2199 6814 2200
rect 6866 2240 6924 2241
rect 6866 2200 6875 2240
rect 6915 2236 6924 2240
rect 7506 2240 7564 2241
rect 7506 2236 7515 2240
rect 7555 2236 7564 2240
rect 8146 2240 8204 2241
rect 8146 2236 8155 2240
rect 8195 2236 8204 2240
rect 6926 2204 6936 2236
rect 7064 2204 7074 2236
rect 7106 2204 7116 2236
rect 7204 2204 7214 2236
rect 7246 2204 7256 2236
rect 7384 2204 7394 2236
rect 7426 2204 7515 2236
rect 7566 2204 7576 2236
rect 7704 2204 7714 2236
rect 7746 2204 7756 2236
rect 7844 2204 7854 2236
rect 7886 2204 7896 2236
rect 8024 2204 8034 2236
rect 8066 2204 8155 2236
rect 8206 2204 8216 2236
rect 8344 2204 8354 2236
rect 8386 2204 8396 2236
rect 6915 2200 6926 2204
rect 6866 2199 6926 2200
rect 6754 2150 6801 2199
rect 6879 2150 6926 2199
rect 7070 100 7110 2204
rect 7210 100 7250 2204
rect 7506 2200 7515 2204
rect 7555 2200 7566 2204
rect 7506 2199 7566 2200
rect 7519 2150 7566 2199
rect 7710 100 7750 2204
rect 7850 100 7890 2204
rect 8146 2200 8155 2204
rect 8195 2200 8206 2204
rect 8146 2199 8206 2200
rect 8159 2150 8206 2199
rect 8350 100 8390 2204
rect 8479 264 8489 2236
rect 8521 264 8531 2236
rect 10555 264 10565 2236
rect 10597 264 10607 2236
rect 10685 264 10695 2236
rect 10727 264 10737 2236
rect 12761 264 12771 2236
rect 12803 264 12813 2236
rect 8485 100 8525 264
rect 10561 100 10601 264
rect 10691 100 10731 264
rect 12767 100 12807 264
rect 0 66 12972 100
rect 0 34 80 66
rect 4400 34 4560 66
rect 12892 34 12972 66
rect 0 0 12972 34
<< via1 >>
rect 4740 5066 4780 5070
rect 4740 5034 4780 5066
rect 4740 5030 4780 5034
rect 4260 4378 4300 4382
rect 4260 4346 4300 4378
rect 4260 4342 4300 4346
rect 4955 2864 4974 2900
rect 4974 2864 4995 2900
rect 5595 2864 5614 2900
rect 5614 2864 5635 2900
rect 6235 2864 6254 2900
rect 6254 2864 6275 2900
rect 6765 2864 6786 2900
rect 6786 2864 6805 2900
rect 4955 2860 4995 2864
rect 5595 2860 5635 2864
rect 6235 2860 6275 2864
rect 6765 2860 6805 2864
rect 6875 2864 6894 2900
rect 6894 2864 6915 2900
rect 7515 2864 7534 2900
rect 7534 2864 7555 2900
rect 8155 2864 8174 2900
rect 8174 2864 8195 2900
rect 6875 2860 6915 2864
rect 7515 2860 7555 2864
rect 8155 2860 8195 2864
rect 5060 2790 5100 2813
rect 5380 2790 5420 2813
rect 5700 2790 5740 2813
rect 6020 2790 6060 2813
rect 6340 2790 6380 2813
rect 6660 2790 6700 2813
rect 6980 2790 7020 2813
rect 7300 2790 7340 2813
rect 7620 2790 7660 2813
rect 7940 2790 7980 2813
rect 8260 2790 8300 2813
rect 9523 2790 9563 2813
rect 11729 2790 11769 2813
rect 5060 2773 5100 2790
rect 5380 2773 5420 2790
rect 5700 2773 5740 2790
rect 6020 2773 6060 2790
rect 6340 2773 6380 2790
rect 6660 2773 6700 2790
rect 6980 2773 7020 2790
rect 7300 2773 7340 2790
rect 7620 2773 7660 2790
rect 7940 2773 7980 2790
rect 8260 2773 8300 2790
rect 9523 2773 9563 2790
rect 11729 2773 11769 2790
rect 4740 2310 4780 2327
rect 5060 2310 5100 2327
rect 5380 2310 5420 2327
rect 5700 2310 5740 2327
rect 6020 2310 6060 2327
rect 6340 2310 6380 2327
rect 6660 2310 6700 2327
rect 6980 2310 7020 2327
rect 7300 2310 7340 2327
rect 7620 2310 7660 2327
rect 7940 2310 7980 2327
rect 8260 2310 8300 2327
rect 9523 2310 9563 2327
rect 11729 2310 11769 2327
rect 4740 2287 4780 2310
rect 5060 2287 5100 2310
rect 5380 2287 5420 2310
rect 5700 2287 5740 2310
rect 6020 2287 6060 2310
rect 6340 2287 6380 2310
rect 6660 2287 6700 2310
rect 6980 2287 7020 2310
rect 7300 2287 7340 2310
rect 7620 2287 7660 2310
rect 7940 2287 7980 2310
rect 8260 2287 8300 2310
rect 9523 2287 9563 2310
rect 11729 2287 11769 2310
rect 4635 2236 4675 2240
rect 4955 2236 4995 2240
rect 5165 2236 5205 2240
rect 4635 2200 4654 2236
rect 4654 2200 4675 2236
rect 4955 2200 4974 2236
rect 4974 2200 4995 2236
rect 660 1778 700 1782
rect 660 1746 700 1778
rect 660 1742 700 1746
rect 5165 2200 5186 2236
rect 5186 2200 5205 2236
rect 5595 2236 5635 2240
rect 6235 2236 6275 2240
rect 6765 2236 6805 2240
rect 5595 2204 5614 2236
rect 5614 2204 5635 2236
rect 6235 2204 6254 2236
rect 6254 2204 6275 2236
rect 6765 2204 6786 2236
rect 6786 2204 6805 2236
rect 5595 2200 5635 2204
rect 6235 2200 6275 2204
rect 6765 2200 6805 2204
rect 6875 2236 6915 2240
rect 7515 2236 7555 2240
rect 8155 2236 8195 2240
rect 6875 2204 6894 2236
rect 6894 2204 6915 2236
rect 7515 2204 7534 2236
rect 7534 2204 7555 2236
rect 8155 2204 8174 2236
rect 8174 2204 8195 2236
rect 6875 2200 6915 2204
rect 7515 2200 7555 2204
rect 8155 2200 8195 2204
<< metal2 >>
rect 4731 5070 4789 5079
rect 4731 5030 4740 5070
rect 4780 5030 4789 5070
rect 4251 4382 4309 4391
rect 4251 4342 4260 4382
rect 4300 4342 4309 4382
rect 651 2612 709 2621
rect 651 2572 660 2612
rect 700 2572 709 2612
rect 651 1782 709 2572
rect 4251 2528 4309 4342
rect 4251 2488 4260 2528
rect 4300 2488 4309 2528
rect 4251 2479 4309 2488
rect 4626 2528 4684 2537
rect 4626 2488 4635 2528
rect 4675 2488 4684 2528
rect 4626 2240 4684 2488
rect 4731 2327 4789 5030
rect 4731 2287 4740 2327
rect 4780 2287 4789 2327
rect 4731 2278 4789 2287
rect 4946 2900 5004 2909
rect 4946 2860 4955 2900
rect 4995 2860 5004 2900
rect 4946 2696 5004 2860
rect 5586 2900 5644 2909
rect 5586 2860 5595 2900
rect 5635 2860 5644 2900
rect 4946 2656 4955 2696
rect 4995 2656 5004 2696
rect 4626 2200 4635 2240
rect 4675 2200 4684 2240
rect 4626 2191 4684 2200
rect 4946 2240 5004 2656
rect 5051 2813 5109 2822
rect 5051 2773 5060 2813
rect 5100 2773 5109 2813
rect 5051 2696 5109 2773
rect 5051 2656 5060 2696
rect 5100 2656 5109 2696
rect 5051 2647 5109 2656
rect 5371 2813 5429 2822
rect 5371 2773 5380 2813
rect 5420 2773 5429 2813
rect 5371 2696 5429 2773
rect 5371 2656 5380 2696
rect 5420 2656 5429 2696
rect 5371 2647 5429 2656
rect 5156 2612 5214 2621
rect 5156 2572 5165 2612
rect 5205 2572 5214 2612
rect 5051 2360 5109 2369
rect 5051 2287 5060 2360
rect 5100 2287 5109 2360
rect 5051 2240 5109 2287
rect 5156 2240 5214 2572
rect 5371 2444 5429 2453
rect 5371 2404 5380 2444
rect 5420 2404 5429 2444
rect 5371 2327 5429 2404
rect 5371 2287 5380 2327
rect 5420 2287 5429 2327
rect 5371 2278 5429 2287
rect 5586 2444 5644 2860
rect 6226 2900 6284 2909
rect 6226 2860 6235 2900
rect 6275 2860 6284 2900
rect 5691 2813 5749 2822
rect 5691 2773 5700 2813
rect 5740 2773 5749 2813
rect 5691 2696 5749 2773
rect 5691 2656 5700 2696
rect 5740 2656 5749 2696
rect 5691 2647 5749 2656
rect 6011 2813 6069 2822
rect 6011 2773 6020 2813
rect 6060 2773 6069 2813
rect 6011 2696 6069 2773
rect 6011 2656 6020 2696
rect 6060 2656 6069 2696
rect 6011 2647 6069 2656
rect 5586 2404 5595 2444
rect 5635 2404 5644 2444
rect 4946 2200 4955 2240
rect 4995 2200 5004 2240
rect 4946 2191 5004 2200
rect 5156 2200 5165 2240
rect 5205 2200 5214 2240
rect 5156 2191 5214 2200
rect 5586 2240 5644 2404
rect 5691 2444 5749 2453
rect 5691 2404 5700 2444
rect 5740 2404 5749 2444
rect 5691 2327 5749 2404
rect 5691 2287 5700 2327
rect 5740 2287 5749 2327
rect 5691 2278 5749 2287
rect 6011 2444 6069 2453
rect 6011 2404 6020 2444
rect 6060 2404 6069 2444
rect 6011 2327 6069 2404
rect 6011 2287 6020 2327
rect 6060 2287 6069 2327
rect 6011 2278 6069 2287
rect 6226 2444 6284 2860
rect 6756 2900 6814 2909
rect 6756 2860 6765 2900
rect 6805 2860 6814 2900
rect 6331 2813 6389 2822
rect 6331 2773 6340 2813
rect 6380 2773 6389 2813
rect 6331 2696 6389 2773
rect 6331 2656 6340 2696
rect 6380 2656 6389 2696
rect 6331 2647 6389 2656
rect 6651 2813 6709 2822
rect 6651 2773 6660 2813
rect 6700 2773 6709 2813
rect 6651 2696 6709 2773
rect 6651 2656 6660 2696
rect 6700 2656 6709 2696
rect 6651 2647 6709 2656
rect 6226 2404 6235 2444
rect 6275 2404 6284 2444
rect 5586 2200 5595 2240
rect 5635 2200 5644 2240
rect 5586 2191 5644 2200
rect 6226 2240 6284 2404
rect 6331 2444 6389 2453
rect 6331 2404 6340 2444
rect 6380 2404 6389 2444
rect 6331 2327 6389 2404
rect 6331 2287 6340 2327
rect 6380 2287 6389 2327
rect 6331 2278 6389 2287
rect 6651 2444 6709 2453
rect 6651 2404 6660 2444
rect 6700 2404 6709 2444
rect 6651 2327 6709 2404
rect 6651 2287 6660 2327
rect 6700 2287 6709 2327
rect 6651 2278 6709 2287
rect 6756 2444 6814 2860
rect 6756 2404 6765 2444
rect 6805 2404 6814 2444
rect 6226 2200 6235 2240
rect 6275 2200 6284 2240
rect 6226 2191 6284 2200
rect 6756 2240 6814 2404
rect 6756 2200 6765 2240
rect 6805 2200 6814 2240
rect 6756 2191 6814 2200
rect 6866 2900 6924 2909
rect 6866 2860 6875 2900
rect 6915 2860 6924 2900
rect 7506 2900 7564 2909
rect 7506 2860 7515 2900
rect 7555 2860 7564 2900
rect 8146 2900 8204 2909
rect 8146 2860 8155 2900
rect 8195 2860 8204 2900
rect 6866 2780 6924 2860
rect 6866 2740 6875 2780
rect 6915 2740 6924 2780
rect 6866 2240 6924 2740
rect 6971 2813 7029 2860
rect 6971 2740 6980 2813
rect 7020 2740 7029 2813
rect 6971 2731 7029 2740
rect 7291 2813 7349 2860
rect 7291 2740 7300 2813
rect 7340 2740 7349 2813
rect 7291 2731 7349 2740
rect 7506 2780 7564 2860
rect 7506 2740 7515 2780
rect 7555 2740 7564 2780
rect 6971 2444 7029 2453
rect 6971 2404 6980 2444
rect 7020 2404 7029 2444
rect 6971 2327 7029 2404
rect 6971 2287 6980 2327
rect 7020 2287 7029 2327
rect 6971 2278 7029 2287
rect 7291 2444 7349 2453
rect 7291 2404 7300 2444
rect 7340 2404 7349 2444
rect 7291 2327 7349 2404
rect 7291 2287 7300 2327
rect 7340 2287 7349 2327
rect 7291 2278 7349 2287
rect 6866 2200 6875 2240
rect 6915 2200 6924 2240
rect 6866 2191 6924 2200
rect 7506 2240 7564 2740
rect 7611 2813 7669 2860
rect 7611 2740 7620 2813
rect 7660 2740 7669 2813
rect 7611 2731 7669 2740
rect 7931 2813 7989 2860
rect 7931 2740 7940 2813
rect 7980 2740 7989 2813
rect 7931 2731 7989 2740
rect 8146 2780 8204 2860
rect 8146 2740 8155 2780
rect 8195 2740 8204 2780
rect 7611 2444 7669 2453
rect 7611 2404 7620 2444
rect 7660 2404 7669 2444
rect 7611 2327 7669 2404
rect 7611 2287 7620 2327
rect 7660 2287 7669 2327
rect 7611 2278 7669 2287
rect 7931 2444 7989 2453
rect 7931 2404 7940 2444
rect 7980 2404 7989 2444
rect 7931 2327 7989 2404
rect 7931 2287 7940 2327
rect 7980 2287 7989 2327
rect 7931 2278 7989 2287
rect 7506 2200 7515 2240
rect 7555 2200 7564 2240
rect 7506 2191 7564 2200
rect 8146 2240 8204 2740
rect 8251 2813 8309 2860
rect 8251 2740 8260 2813
rect 8300 2740 8309 2813
rect 8251 2731 8309 2740
rect 9514 2813 9572 2860
rect 9514 2740 9523 2813
rect 9563 2740 9572 2813
rect 9514 2731 9572 2740
rect 11720 2813 11778 2860
rect 11720 2740 11729 2813
rect 11769 2740 11778 2813
rect 11720 2731 11778 2740
rect 8251 2444 8309 2453
rect 8251 2404 8260 2444
rect 8300 2404 8309 2444
rect 8251 2327 8309 2404
rect 8251 2287 8260 2327
rect 8300 2287 8309 2327
rect 8251 2278 8309 2287
rect 9514 2444 9572 2453
rect 9514 2404 9523 2444
rect 9563 2404 9572 2444
rect 9514 2327 9572 2404
rect 9514 2287 9523 2327
rect 9563 2287 9572 2327
rect 9514 2278 9572 2287
rect 11720 2444 11778 2453
rect 11720 2404 11729 2444
rect 11769 2404 11778 2444
rect 11720 2327 11778 2404
rect 11720 2287 11729 2327
rect 11769 2287 11778 2327
rect 11720 2278 11778 2287
rect 8146 2200 8155 2240
rect 8195 2200 8204 2240
rect 8146 2191 8204 2200
rect 651 1742 660 1782
rect 700 1742 709 1782
rect 651 1733 709 1742
<< via2 >>
rect 660 2572 700 2612
rect 4260 2488 4300 2528
rect 4635 2488 4675 2528
rect 4955 2656 4995 2696
rect 5060 2656 5100 2696
rect 5380 2656 5420 2696
rect 5165 2572 5205 2612
rect 5060 2327 5100 2360
rect 5060 2320 5100 2327
rect 5380 2404 5420 2444
rect 5700 2656 5740 2696
rect 6020 2656 6060 2696
rect 5595 2404 5635 2444
rect 5700 2404 5740 2444
rect 6020 2404 6060 2444
rect 6340 2656 6380 2696
rect 6660 2656 6700 2696
rect 6235 2404 6275 2444
rect 6340 2404 6380 2444
rect 6660 2404 6700 2444
rect 6765 2404 6805 2444
rect 6875 2740 6915 2780
rect 6980 2773 7020 2780
rect 6980 2740 7020 2773
rect 7300 2773 7340 2780
rect 7300 2740 7340 2773
rect 7515 2740 7555 2780
rect 6980 2404 7020 2444
rect 7300 2404 7340 2444
rect 7620 2773 7660 2780
rect 7620 2740 7660 2773
rect 7940 2773 7980 2780
rect 7940 2740 7980 2773
rect 8155 2740 8195 2780
rect 7620 2404 7660 2444
rect 7940 2404 7980 2444
rect 8260 2773 8300 2780
rect 8260 2740 8300 2773
rect 9523 2773 9563 2780
rect 9523 2740 9563 2773
rect 11729 2773 11769 2780
rect 11729 2740 11769 2773
rect 8260 2404 8300 2444
rect 9523 2404 9563 2444
rect 11729 2404 11769 2444
<< metal3 >>
rect 6866 2740 6875 2780
rect 6915 2740 6980 2780
rect 7020 2740 7300 2780
rect 7340 2740 7515 2780
rect 7555 2740 7620 2780
rect 7660 2740 7940 2780
rect 7980 2740 8155 2780
rect 8195 2740 8260 2780
rect 8300 2740 9523 2780
rect 9563 2740 11729 2780
rect 11769 2740 12972 2780
rect 4946 2656 4955 2696
rect 4995 2656 5060 2696
rect 5100 2656 5380 2696
rect 5420 2656 5700 2696
rect 5740 2656 6020 2696
rect 6060 2656 6340 2696
rect 6380 2656 6660 2696
rect 6700 2656 6709 2696
rect 651 2572 660 2612
rect 700 2572 5165 2612
rect 5205 2572 5214 2612
rect 4251 2488 4260 2528
rect 4300 2488 4635 2528
rect 4675 2488 4684 2528
rect 5371 2404 5380 2444
rect 5420 2404 5595 2444
rect 5635 2404 5700 2444
rect 5740 2404 6020 2444
rect 6060 2404 6235 2444
rect 6275 2404 6340 2444
rect 6380 2404 6660 2444
rect 6700 2404 6765 2444
rect 6805 2404 6980 2444
rect 7020 2404 7300 2444
rect 7340 2404 7620 2444
rect 7660 2404 7940 2444
rect 7980 2404 8260 2444
rect 8300 2404 9523 2444
rect 9563 2404 11729 2444
rect 11769 2404 12972 2444
rect 0 2320 5060 2360
rect 5100 2320 5109 2360
<< labels >>
rlabel metal3 0 2320 60 2360 0 vctrl
port 1 nsew
rlabel metal3 12912 2404 12972 2444 0 vcn
port 2 nsew
rlabel metal3 12912 2740 12972 2780 0 vcp
port 3 nsew
rlabel metal1 0 5000 100 5100 0 vdd
port 4 nsew
rlabel metal1 0 0 100 100 0 vss
port 5 nsew
<< end >>
