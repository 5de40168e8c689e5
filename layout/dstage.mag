magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797893628
<< nwell >>
rect 0 2698 13764 6098
<< nmos >>
rect 228 550 332 2050
rect 580 250 620 2050
rect 6549 1650 6575 2050
rect 6869 1650 6895 2050
rect 7189 1650 7215 2050
rect 7470 550 7574 2050
rect 7822 250 7862 2050
<< pmos >>
rect 228 2818 332 5818
rect 587 2818 613 5618
rect 863 2818 1463 3068
rect 1669 2818 2269 3068
rect 2475 2818 3075 3068
rect 3281 2818 3881 3068
rect 4087 2818 4687 3068
rect 4893 2818 5493 3068
rect 5699 2818 6299 3068
rect 6549 2818 6575 3018
rect 6869 2818 6895 3018
rect 7189 2818 7215 3018
rect 7470 2818 7574 5818
rect 7829 2818 7855 5618
rect 8105 2818 8705 3068
rect 8911 2818 9511 3068
rect 9717 2818 10317 3068
rect 10523 2818 11123 3068
rect 11329 2818 11929 3068
rect 12135 2818 12735 3068
rect 12941 2818 13541 3068
<< ndiff >>
rect 160 2036 228 2050
rect 160 564 174 2036
rect 206 564 228 2036
rect 160 550 228 564
rect 332 2036 400 2050
rect 332 564 354 2036
rect 386 564 400 2036
rect 332 550 400 564
rect 512 2036 580 2050
rect 512 264 526 2036
rect 558 264 580 2036
rect 512 250 580 264
rect 620 2036 688 2050
rect 620 264 642 2036
rect 674 264 688 2036
rect 6481 2036 6549 2050
rect 6481 1664 6495 2036
rect 6527 1664 6549 2036
rect 6481 1650 6549 1664
rect 6575 2036 6643 2050
rect 6575 1664 6597 2036
rect 6629 1664 6643 2036
rect 6575 1650 6643 1664
rect 6801 2036 6869 2050
rect 6801 1664 6815 2036
rect 6847 1664 6869 2036
rect 6801 1650 6869 1664
rect 6895 2036 6963 2050
rect 6895 1664 6917 2036
rect 6949 1664 6963 2036
rect 6895 1650 6963 1664
rect 7121 2036 7189 2050
rect 7121 1664 7135 2036
rect 7167 1664 7189 2036
rect 7121 1650 7189 1664
rect 7215 2036 7283 2050
rect 7215 1664 7237 2036
rect 7269 1664 7283 2036
rect 7215 1650 7283 1664
rect 7402 2036 7470 2050
rect 7402 564 7416 2036
rect 7448 564 7470 2036
rect 7402 550 7470 564
rect 7574 2036 7642 2050
rect 7574 564 7596 2036
rect 7628 564 7642 2036
rect 7574 550 7642 564
rect 7754 2036 7822 2050
rect 620 250 688 264
rect 7754 264 7768 2036
rect 7800 264 7822 2036
rect 7754 250 7822 264
rect 7862 2036 7930 2050
rect 7862 264 7884 2036
rect 7916 264 7930 2036
rect 7862 250 7930 264
<< pdiff >>
rect 160 5804 228 5818
rect 160 2832 174 5804
rect 206 2832 228 5804
rect 160 2818 228 2832
rect 332 5804 400 5818
rect 332 2832 354 5804
rect 386 2832 400 5804
rect 7402 5804 7470 5818
rect 332 2818 400 2832
rect 519 5604 587 5618
rect 519 2832 533 5604
rect 565 2832 587 5604
rect 519 2818 587 2832
rect 613 5604 681 5618
rect 613 2832 635 5604
rect 667 2832 681 5604
rect 613 2818 681 2832
rect 795 3054 863 3068
rect 795 2832 809 3054
rect 841 2832 863 3054
rect 795 2818 863 2832
rect 1463 3054 1531 3068
rect 1463 2832 1485 3054
rect 1517 2832 1531 3054
rect 1463 2818 1531 2832
rect 1601 3054 1669 3068
rect 1601 2832 1615 3054
rect 1647 2832 1669 3054
rect 1601 2818 1669 2832
rect 2269 3054 2337 3068
rect 2269 2832 2291 3054
rect 2323 2832 2337 3054
rect 2269 2818 2337 2832
rect 2407 3054 2475 3068
rect 2407 2832 2421 3054
rect 2453 2832 2475 3054
rect 2407 2818 2475 2832
rect 3075 3054 3143 3068
rect 3075 2832 3097 3054
rect 3129 2832 3143 3054
rect 3075 2818 3143 2832
rect 3213 3054 3281 3068
rect 3213 2832 3227 3054
rect 3259 2832 3281 3054
rect 3213 2818 3281 2832
rect 3881 3054 3949 3068
rect 3881 2832 3903 3054
rect 3935 2832 3949 3054
rect 3881 2818 3949 2832
rect 4019 3054 4087 3068
rect 4019 2832 4033 3054
rect 4065 2832 4087 3054
rect 4019 2818 4087 2832
rect 4687 3054 4755 3068
rect 4687 2832 4709 3054
rect 4741 2832 4755 3054
rect 4687 2818 4755 2832
rect 4825 3054 4893 3068
rect 4825 2832 4839 3054
rect 4871 2832 4893 3054
rect 4825 2818 4893 2832
rect 5493 3054 5561 3068
rect 5493 2832 5515 3054
rect 5547 2832 5561 3054
rect 5493 2818 5561 2832
rect 5631 3054 5699 3068
rect 5631 2832 5645 3054
rect 5677 2832 5699 3054
rect 5631 2818 5699 2832
rect 6299 3054 6367 3068
rect 6299 2832 6321 3054
rect 6353 2832 6367 3054
rect 6299 2818 6367 2832
rect 6481 3004 6549 3018
rect 6481 2832 6495 3004
rect 6527 2832 6549 3004
rect 6481 2818 6549 2832
rect 6575 3004 6643 3018
rect 6575 2832 6597 3004
rect 6629 2832 6643 3004
rect 6575 2818 6643 2832
rect 6801 3004 6869 3018
rect 6801 2832 6815 3004
rect 6847 2832 6869 3004
rect 6801 2818 6869 2832
rect 6895 3004 6963 3018
rect 6895 2832 6917 3004
rect 6949 2832 6963 3004
rect 6895 2818 6963 2832
rect 7121 3004 7189 3018
rect 7121 2832 7135 3004
rect 7167 2832 7189 3004
rect 7121 2818 7189 2832
rect 7215 3004 7283 3018
rect 7215 2832 7237 3004
rect 7269 2832 7283 3004
rect 7215 2818 7283 2832
rect 7402 2832 7416 5804
rect 7448 2832 7470 5804
rect 7402 2818 7470 2832
rect 7574 5804 7642 5818
rect 7574 2832 7596 5804
rect 7628 2832 7642 5804
rect 7574 2818 7642 2832
rect 7761 5604 7829 5618
rect 7761 2832 7775 5604
rect 7807 2832 7829 5604
rect 7761 2818 7829 2832
rect 7855 5604 7923 5618
rect 7855 2832 7877 5604
rect 7909 2832 7923 5604
rect 7855 2818 7923 2832
rect 8037 3054 8105 3068
rect 8037 2832 8051 3054
rect 8083 2832 8105 3054
rect 8037 2818 8105 2832
rect 8705 3054 8773 3068
rect 8705 2832 8727 3054
rect 8759 2832 8773 3054
rect 8705 2818 8773 2832
rect 8843 3054 8911 3068
rect 8843 2832 8857 3054
rect 8889 2832 8911 3054
rect 8843 2818 8911 2832
rect 9511 3054 9579 3068
rect 9511 2832 9533 3054
rect 9565 2832 9579 3054
rect 9511 2818 9579 2832
rect 9649 3054 9717 3068
rect 9649 2832 9663 3054
rect 9695 2832 9717 3054
rect 9649 2818 9717 2832
rect 10317 3054 10385 3068
rect 10317 2832 10339 3054
rect 10371 2832 10385 3054
rect 10317 2818 10385 2832
rect 10455 3054 10523 3068
rect 10455 2832 10469 3054
rect 10501 2832 10523 3054
rect 10455 2818 10523 2832
rect 11123 3054 11191 3068
rect 11123 2832 11145 3054
rect 11177 2832 11191 3054
rect 11123 2818 11191 2832
rect 11261 3054 11329 3068
rect 11261 2832 11275 3054
rect 11307 2832 11329 3054
rect 11261 2818 11329 2832
rect 11929 3054 11997 3068
rect 11929 2832 11951 3054
rect 11983 2832 11997 3054
rect 11929 2818 11997 2832
rect 12067 3054 12135 3068
rect 12067 2832 12081 3054
rect 12113 2832 12135 3054
rect 12067 2818 12135 2832
rect 12735 3054 12803 3068
rect 12735 2832 12757 3054
rect 12789 2832 12803 3054
rect 12735 2818 12803 2832
rect 12873 3054 12941 3068
rect 12873 2832 12887 3054
rect 12919 2832 12941 3054
rect 12873 2818 12941 2832
rect 13541 3054 13609 3068
rect 13541 2832 13563 3054
rect 13595 2832 13609 3054
rect 13541 2818 13609 2832
<< ndiffc >>
rect 174 564 206 2036
rect 354 564 386 2036
rect 526 264 558 2036
rect 642 264 674 2036
rect 6495 1664 6527 2036
rect 6597 1664 6629 2036
rect 6815 1664 6847 2036
rect 6917 1664 6949 2036
rect 7135 1664 7167 2036
rect 7237 1664 7269 2036
rect 7416 564 7448 2036
rect 7596 564 7628 2036
rect 7768 264 7800 2036
rect 7884 264 7916 2036
<< pdiffc >>
rect 174 2832 206 5804
rect 354 2832 386 5804
rect 533 2832 565 5604
rect 635 2832 667 5604
rect 809 2832 841 3054
rect 1485 2832 1517 3054
rect 1615 2832 1647 3054
rect 2291 2832 2323 3054
rect 2421 2832 2453 3054
rect 3097 2832 3129 3054
rect 3227 2832 3259 3054
rect 3903 2832 3935 3054
rect 4033 2832 4065 3054
rect 4709 2832 4741 3054
rect 4839 2832 4871 3054
rect 5515 2832 5547 3054
rect 5645 2832 5677 3054
rect 6321 2832 6353 3054
rect 6495 2832 6527 3004
rect 6597 2832 6629 3004
rect 6815 2832 6847 3004
rect 6917 2832 6949 3004
rect 7135 2832 7167 3004
rect 7237 2832 7269 3004
rect 7416 2832 7448 5804
rect 7596 2832 7628 5804
rect 7775 2832 7807 5604
rect 7877 2832 7909 5604
rect 8051 2832 8083 3054
rect 8727 2832 8759 3054
rect 8857 2832 8889 3054
rect 9533 2832 9565 3054
rect 9663 2832 9695 3054
rect 10339 2832 10371 3054
rect 10469 2832 10501 3054
rect 11145 2832 11177 3054
rect 11275 2832 11307 3054
rect 11951 2832 11983 3054
rect 12081 2832 12113 3054
rect 12757 2832 12789 3054
rect 12887 2832 12919 3054
rect 13563 2832 13595 3054
<< psubdiff >>
rect 66 66 13698 80
rect 66 34 80 66
rect 13684 34 13698 66
rect 66 20 13698 34
<< nsubdiff >>
rect 66 6034 13698 6048
rect 66 6002 80 6034
rect 13684 6002 13698 6034
rect 66 5988 13698 6002
<< psubdiffcont >>
rect 80 34 13684 66
<< nsubdiffcont >>
rect 80 6002 13684 6034
<< poly >>
rect 228 5818 332 5854
rect 7470 5818 7574 5854
rect 587 5618 613 5654
rect 863 3068 1463 3104
rect 1669 3068 2269 3104
rect 2475 3068 3075 3104
rect 3281 3068 3881 3104
rect 4087 3068 4687 3104
rect 4893 3068 5493 3104
rect 5699 3068 6299 3104
rect 6549 3018 6575 3054
rect 6869 3018 6895 3054
rect 7189 3018 7215 3054
rect 7829 5618 7855 5654
rect 8105 3068 8705 3104
rect 8911 3068 9511 3104
rect 9717 3068 10317 3104
rect 10523 3068 11123 3104
rect 11329 3068 11929 3104
rect 12135 3068 12735 3104
rect 12941 3068 13541 3104
rect 228 2790 332 2818
rect 587 2804 613 2818
rect 228 2758 242 2790
rect 318 2758 332 2790
rect 228 2744 332 2758
rect 570 2790 630 2804
rect 570 2758 584 2790
rect 616 2758 630 2790
rect 570 2744 630 2758
rect 863 2790 1463 2818
rect 863 2758 877 2790
rect 1449 2758 1463 2790
rect 863 2744 1463 2758
rect 1669 2790 2269 2818
rect 1669 2758 1683 2790
rect 2255 2758 2269 2790
rect 1669 2744 2269 2758
rect 2475 2790 3075 2818
rect 2475 2758 2489 2790
rect 3061 2758 3075 2790
rect 2475 2744 3075 2758
rect 3281 2790 3881 2818
rect 3281 2758 3295 2790
rect 3867 2758 3881 2790
rect 3281 2744 3881 2758
rect 4087 2790 4687 2818
rect 4087 2758 4101 2790
rect 4673 2758 4687 2790
rect 4087 2744 4687 2758
rect 4893 2790 5493 2818
rect 4893 2758 4907 2790
rect 5479 2758 5493 2790
rect 4893 2744 5493 2758
rect 5699 2790 6299 2818
rect 6549 2804 6575 2818
rect 6869 2804 6895 2818
rect 7189 2804 7215 2818
rect 5699 2758 5713 2790
rect 6285 2758 6299 2790
rect 5699 2744 6299 2758
rect 6532 2790 6592 2804
rect 6532 2758 6546 2790
rect 6578 2758 6592 2790
rect 6532 2744 6592 2758
rect 6852 2790 6912 2804
rect 6852 2758 6866 2790
rect 6898 2758 6912 2790
rect 6852 2744 6912 2758
rect 7172 2790 7232 2804
rect 7172 2758 7186 2790
rect 7218 2758 7232 2790
rect 7172 2744 7232 2758
rect 7470 2790 7574 2818
rect 7829 2804 7855 2818
rect 7470 2758 7484 2790
rect 7560 2758 7574 2790
rect 7470 2744 7574 2758
rect 7812 2790 7872 2804
rect 7812 2758 7826 2790
rect 7858 2758 7872 2790
rect 7812 2744 7872 2758
rect 8105 2790 8705 2818
rect 8105 2758 8119 2790
rect 8691 2758 8705 2790
rect 8105 2744 8705 2758
rect 8911 2790 9511 2818
rect 8911 2758 8925 2790
rect 9497 2758 9511 2790
rect 8911 2744 9511 2758
rect 9717 2790 10317 2818
rect 9717 2758 9731 2790
rect 10303 2758 10317 2790
rect 9717 2744 10317 2758
rect 10523 2790 11123 2818
rect 10523 2758 10537 2790
rect 11109 2758 11123 2790
rect 10523 2744 11123 2758
rect 11329 2790 11929 2818
rect 11329 2758 11343 2790
rect 11915 2758 11929 2790
rect 11329 2744 11929 2758
rect 12135 2790 12735 2818
rect 12135 2758 12149 2790
rect 12721 2758 12735 2790
rect 12135 2744 12735 2758
rect 12941 2790 13541 2818
rect 12941 2758 12955 2790
rect 13527 2758 13541 2790
rect 12941 2744 13541 2758
rect 228 2110 332 2124
rect 228 2078 242 2110
rect 318 2078 332 2110
rect 228 2050 332 2078
rect 570 2110 630 2124
rect 570 2078 584 2110
rect 616 2078 630 2110
rect 570 2064 630 2078
rect 6532 2110 6592 2124
rect 6532 2078 6546 2110
rect 6578 2078 6592 2110
rect 6532 2064 6592 2078
rect 6852 2110 6912 2124
rect 6852 2078 6866 2110
rect 6898 2078 6912 2110
rect 6852 2064 6912 2078
rect 7172 2110 7232 2124
rect 7172 2078 7186 2110
rect 7218 2078 7232 2110
rect 7172 2064 7232 2078
rect 7470 2110 7574 2124
rect 7470 2078 7484 2110
rect 7560 2078 7574 2110
rect 580 2050 620 2064
rect 6549 2050 6575 2064
rect 6869 2050 6895 2064
rect 7189 2050 7215 2064
rect 7470 2050 7574 2078
rect 7812 2110 7872 2124
rect 7812 2078 7826 2110
rect 7858 2078 7872 2110
rect 7812 2064 7872 2078
rect 7822 2050 7862 2064
rect 228 514 332 550
rect 6549 1614 6575 1650
rect 6869 1614 6895 1650
rect 7189 1614 7215 1650
rect 7470 514 7574 550
rect 580 214 620 250
rect 7822 214 7862 250
<< polycont >>
rect 242 2758 318 2790
rect 584 2758 616 2790
rect 877 2758 1449 2790
rect 1683 2758 2255 2790
rect 2489 2758 3061 2790
rect 3295 2758 3867 2790
rect 4101 2758 4673 2790
rect 4907 2758 5479 2790
rect 5713 2758 6285 2790
rect 6546 2758 6578 2790
rect 6866 2758 6898 2790
rect 7186 2758 7218 2790
rect 7484 2758 7560 2790
rect 7826 2758 7858 2790
rect 8119 2758 8691 2790
rect 8925 2758 9497 2790
rect 9731 2758 10303 2790
rect 10537 2758 11109 2790
rect 11343 2758 11915 2790
rect 12149 2758 12721 2790
rect 12955 2758 13527 2790
rect 242 2078 318 2110
rect 584 2078 616 2110
rect 6546 2078 6578 2110
rect 6866 2078 6898 2110
rect 7186 2078 7218 2110
rect 7484 2078 7560 2110
rect 7826 2078 7858 2110
<< metal1 >>
rect 0 6034 13764 6068
rect 0 6002 80 6034
rect 13684 6002 13764 6034
rect 0 5968 13764 6002
rect 170 5804 210 5968
rect 164 2832 174 5804
rect 206 2832 216 5804
rect 344 2832 354 5804
rect 386 2864 396 5804
rect 523 2864 533 5604
rect 386 2832 533 2864
rect 565 2832 575 5604
rect 625 2832 635 5604
rect 667 2864 677 5604
rect 799 2918 809 3054
rect 794 2869 809 2918
rect 781 2868 809 2869
rect 781 2864 790 2868
rect 667 2832 790 2864
rect 841 2832 851 3054
rect 1475 2832 1485 3054
rect 1517 2864 1527 3054
rect 1605 2918 1615 3054
rect 1600 2869 1615 2918
rect 1587 2868 1615 2869
rect 1587 2864 1596 2868
rect 1517 2832 1596 2864
rect 1647 2832 1657 3054
rect 2281 2832 2291 3054
rect 2323 2864 2333 3054
rect 2411 2918 2421 3054
rect 2406 2869 2421 2918
rect 2393 2868 2421 2869
rect 2393 2864 2402 2868
rect 2323 2832 2402 2864
rect 2453 2832 2463 3054
rect 3087 2832 3097 3054
rect 3129 2864 3139 3054
rect 3217 2918 3227 3054
rect 3212 2869 3227 2918
rect 3199 2868 3227 2869
rect 3199 2864 3208 2868
rect 3129 2832 3208 2864
rect 3259 2832 3269 3054
rect 3893 2832 3903 3054
rect 3935 2864 3945 3054
rect 4023 2918 4033 3054
rect 4018 2869 4033 2918
rect 4005 2868 4033 2869
rect 4005 2864 4014 2868
rect 3935 2832 4014 2864
rect 4065 2832 4075 3054
rect 4699 2832 4709 3054
rect 4741 2864 4751 3054
rect 4829 2918 4839 3054
rect 4824 2869 4839 2918
rect 4811 2868 4839 2869
rect 4811 2864 4820 2868
rect 4741 2832 4820 2864
rect 4871 2832 4881 3054
rect 5505 2832 5515 3054
rect 5547 2864 5557 3054
rect 5635 2918 5645 3054
rect 5630 2869 5645 2918
rect 5617 2868 5645 2869
rect 5617 2864 5626 2868
rect 5547 2832 5626 2864
rect 5677 2832 5687 3054
rect 6311 2832 6321 3054
rect 6353 2918 6363 3054
rect 6491 3004 6531 5968
rect 6811 3004 6851 5968
rect 7131 3004 7171 5968
rect 7412 5804 7452 5968
rect 6353 2869 6368 2918
rect 6353 2868 6381 2869
rect 781 2828 790 2832
rect 830 2828 839 2832
rect 781 2827 839 2828
rect 1587 2828 1596 2832
rect 1636 2828 1645 2832
rect 1587 2827 1645 2828
rect 2393 2828 2402 2832
rect 2442 2828 2451 2832
rect 2393 2827 2451 2828
rect 3199 2828 3208 2832
rect 3248 2828 3257 2832
rect 3199 2827 3257 2828
rect 4005 2828 4014 2832
rect 4054 2828 4063 2832
rect 4005 2827 4063 2828
rect 4811 2828 4820 2832
rect 4860 2828 4869 2832
rect 4811 2827 4869 2828
rect 5617 2828 5626 2832
rect 5666 2828 5675 2832
rect 5617 2827 5675 2828
rect 6323 2828 6332 2832
rect 6372 2828 6381 2868
rect 6485 2832 6495 3004
rect 6527 2832 6537 3004
rect 6587 2832 6597 3004
rect 6629 2918 6639 3004
rect 6629 2869 6682 2918
rect 6629 2868 6695 2869
rect 6629 2832 6646 2868
rect 6323 2827 6381 2828
rect 6637 2828 6646 2832
rect 6686 2828 6695 2868
rect 6805 2832 6815 3004
rect 6847 2832 6857 3004
rect 6907 2832 6917 3004
rect 6949 2918 6959 3004
rect 6949 2869 7002 2918
rect 6949 2868 7015 2869
rect 6949 2832 6966 2868
rect 6637 2827 6695 2828
rect 6957 2828 6966 2832
rect 7006 2828 7015 2868
rect 7125 2832 7135 3004
rect 7167 2832 7177 3004
rect 7227 2832 7237 3004
rect 7269 2918 7279 3004
rect 7269 2869 7322 2918
rect 7269 2868 7335 2869
rect 7269 2832 7286 2868
rect 6957 2827 7015 2828
rect 7277 2828 7286 2832
rect 7326 2828 7335 2868
rect 7406 2832 7416 5804
rect 7448 2832 7458 5804
rect 7586 2832 7596 5804
rect 7628 2864 7638 5804
rect 7765 2864 7775 5604
rect 7628 2832 7775 2864
rect 7807 2832 7817 5604
rect 7867 2832 7877 5604
rect 7909 2864 7919 5604
rect 8041 2918 8051 3054
rect 8036 2869 8051 2918
rect 8023 2868 8051 2869
rect 8023 2864 8032 2868
rect 7909 2832 8032 2864
rect 8083 2832 8093 3054
rect 8717 2832 8727 3054
rect 8759 2864 8769 3054
rect 8847 2918 8857 3054
rect 8842 2869 8857 2918
rect 8829 2868 8857 2869
rect 8829 2864 8838 2868
rect 8759 2832 8838 2864
rect 8889 2832 8899 3054
rect 9523 2832 9533 3054
rect 9565 2864 9575 3054
rect 9653 2918 9663 3054
rect 9648 2869 9663 2918
rect 9635 2868 9663 2869
rect 9635 2864 9644 2868
rect 9565 2832 9644 2864
rect 9695 2832 9705 3054
rect 10329 2832 10339 3054
rect 10371 2864 10381 3054
rect 10459 2918 10469 3054
rect 10454 2869 10469 2918
rect 10441 2868 10469 2869
rect 10441 2864 10450 2868
rect 10371 2832 10450 2864
rect 10501 2832 10511 3054
rect 11135 2832 11145 3054
rect 11177 2864 11187 3054
rect 11265 2918 11275 3054
rect 11260 2869 11275 2918
rect 11247 2868 11275 2869
rect 11247 2864 11256 2868
rect 11177 2832 11256 2864
rect 11307 2832 11317 3054
rect 11941 2832 11951 3054
rect 11983 2864 11993 3054
rect 12071 2918 12081 3054
rect 12066 2869 12081 2918
rect 12053 2868 12081 2869
rect 12053 2864 12062 2868
rect 11983 2832 12062 2864
rect 12113 2832 12123 3054
rect 12747 2832 12757 3054
rect 12789 2864 12799 3054
rect 12877 2918 12887 3054
rect 12872 2869 12887 2918
rect 12859 2868 12887 2869
rect 12859 2864 12868 2868
rect 12789 2832 12868 2864
rect 12919 2832 12929 3054
rect 13553 2832 13563 3054
rect 13595 2918 13605 3054
rect 13595 2869 13610 2918
rect 13595 2868 13623 2869
rect 7277 2827 7335 2828
rect 8023 2828 8032 2832
rect 8072 2828 8081 2832
rect 8023 2827 8081 2828
rect 8829 2828 8838 2832
rect 8878 2828 8887 2832
rect 8829 2827 8887 2828
rect 9635 2828 9644 2832
rect 9684 2828 9693 2832
rect 9635 2827 9693 2828
rect 10441 2828 10450 2832
rect 10490 2828 10499 2832
rect 10441 2827 10499 2828
rect 11247 2828 11256 2832
rect 11296 2828 11305 2832
rect 11247 2827 11305 2828
rect 12053 2828 12062 2832
rect 12102 2828 12111 2832
rect 12053 2827 12111 2828
rect 12859 2828 12868 2832
rect 12908 2828 12917 2832
rect 12859 2827 12917 2828
rect 13565 2828 13574 2832
rect 13614 2828 13623 2868
rect 13565 2827 13623 2828
rect 232 2758 242 2790
rect 318 2758 328 2790
rect 574 2782 584 2790
rect 571 2781 584 2782
rect 616 2782 626 2790
rect 616 2781 629 2782
rect 251 2741 260 2758
rect 300 2741 309 2758
rect 251 2681 309 2741
rect 571 2741 580 2781
rect 620 2741 629 2781
rect 867 2758 877 2790
rect 1449 2758 1459 2790
rect 1673 2758 1683 2790
rect 2255 2758 2265 2790
rect 2479 2758 2489 2790
rect 3061 2758 3071 2790
rect 3285 2758 3295 2790
rect 3867 2758 3877 2790
rect 4091 2758 4101 2790
rect 4673 2758 4683 2790
rect 4897 2758 4907 2790
rect 5479 2758 5489 2790
rect 5703 2758 5713 2790
rect 6285 2758 6295 2790
rect 6536 2782 6546 2790
rect 6533 2781 6546 2782
rect 6578 2782 6588 2790
rect 6856 2782 6866 2790
rect 6578 2781 6591 2782
rect 571 2681 629 2741
rect 1134 2741 1143 2758
rect 1183 2741 1192 2758
rect 1134 2681 1192 2741
rect 1940 2741 1949 2758
rect 1989 2741 1998 2758
rect 1940 2681 1998 2741
rect 2746 2741 2755 2758
rect 2795 2741 2804 2758
rect 2746 2681 2804 2741
rect 3552 2741 3561 2758
rect 3601 2741 3610 2758
rect 3552 2681 3610 2741
rect 4358 2741 4367 2758
rect 4407 2741 4416 2758
rect 4358 2681 4416 2741
rect 5164 2741 5173 2758
rect 5213 2741 5222 2758
rect 5164 2681 5222 2741
rect 5970 2741 5979 2758
rect 6019 2741 6028 2758
rect 5970 2681 6028 2741
rect 6533 2741 6542 2781
rect 6582 2741 6591 2781
rect 6533 2681 6591 2741
rect 6853 2781 6866 2782
rect 6898 2782 6908 2790
rect 7176 2782 7186 2790
rect 6898 2781 6911 2782
rect 6853 2741 6862 2781
rect 6902 2741 6911 2781
rect 6853 2681 6911 2741
rect 7173 2781 7186 2782
rect 7218 2782 7228 2790
rect 7218 2781 7231 2782
rect 7173 2741 7182 2781
rect 7222 2741 7231 2781
rect 7474 2758 7484 2790
rect 7560 2758 7570 2790
rect 7816 2782 7826 2790
rect 7813 2781 7826 2782
rect 7858 2782 7868 2790
rect 7858 2781 7871 2782
rect 7173 2681 7231 2741
rect 7493 2741 7502 2758
rect 7542 2741 7551 2758
rect 7493 2681 7551 2741
rect 7813 2741 7822 2781
rect 7862 2741 7871 2781
rect 8109 2758 8119 2790
rect 8691 2758 8701 2790
rect 8915 2758 8925 2790
rect 9497 2758 9507 2790
rect 9721 2758 9731 2790
rect 10303 2758 10313 2790
rect 10527 2758 10537 2790
rect 11109 2758 11119 2790
rect 11333 2758 11343 2790
rect 11915 2758 11925 2790
rect 12139 2758 12149 2790
rect 12721 2758 12731 2790
rect 12945 2758 12955 2790
rect 13527 2758 13537 2790
rect 7813 2681 7871 2741
rect 8376 2741 8385 2758
rect 8425 2741 8434 2758
rect 8376 2681 8434 2741
rect 9182 2741 9191 2758
rect 9231 2741 9240 2758
rect 9182 2681 9240 2741
rect 9988 2741 9997 2758
rect 10037 2741 10046 2758
rect 9988 2681 10046 2741
rect 10794 2741 10803 2758
rect 10843 2741 10852 2758
rect 10794 2681 10852 2741
rect 11600 2741 11609 2758
rect 11649 2741 11658 2758
rect 11600 2681 11658 2741
rect 12406 2741 12415 2758
rect 12455 2741 12464 2758
rect 12406 2681 12464 2741
rect 13212 2741 13221 2758
rect 13261 2741 13270 2758
rect 13212 2681 13270 2741
rect 251 2127 309 2187
rect 251 2110 260 2127
rect 300 2110 309 2127
rect 571 2127 629 2187
rect 232 2078 242 2110
rect 318 2078 328 2110
rect 571 2087 580 2127
rect 620 2087 629 2127
rect 571 2086 584 2087
rect 574 2078 584 2086
rect 616 2086 629 2087
rect 6533 2127 6591 2187
rect 6533 2087 6542 2127
rect 6582 2087 6591 2127
rect 6533 2086 6546 2087
rect 616 2078 626 2086
rect 6536 2078 6546 2086
rect 6578 2086 6591 2087
rect 6853 2127 6911 2187
rect 6853 2087 6862 2127
rect 6902 2087 6911 2127
rect 6853 2086 6866 2087
rect 6578 2078 6588 2086
rect 6856 2078 6866 2086
rect 6898 2086 6911 2087
rect 7173 2127 7231 2187
rect 7173 2087 7182 2127
rect 7222 2087 7231 2127
rect 7493 2127 7551 2187
rect 7493 2110 7502 2127
rect 7542 2110 7551 2127
rect 7813 2127 7871 2187
rect 7173 2086 7186 2087
rect 6898 2078 6908 2086
rect 7176 2078 7186 2086
rect 7218 2086 7231 2087
rect 7218 2078 7228 2086
rect 7474 2078 7484 2110
rect 7560 2078 7570 2110
rect 7813 2087 7822 2127
rect 7862 2087 7871 2127
rect 7813 2086 7826 2087
rect 7816 2078 7826 2086
rect 7858 2086 7871 2087
rect 7858 2078 7868 2086
rect 675 2040 733 2041
rect 675 2036 684 2040
rect 164 564 174 2036
rect 206 564 216 2036
rect 344 564 354 2036
rect 386 2004 526 2036
rect 386 564 396 2004
rect 170 100 210 564
rect 516 264 526 2004
rect 558 264 568 2036
rect 632 264 642 2036
rect 674 2000 684 2036
rect 724 2000 733 2040
rect 6637 2040 6695 2041
rect 6637 2036 6646 2040
rect 674 1999 733 2000
rect 674 1950 720 1999
rect 674 264 684 1950
rect 6485 1664 6495 2036
rect 6527 1664 6537 2036
rect 6587 1664 6597 2036
rect 6629 2000 6646 2036
rect 6686 2000 6695 2040
rect 6957 2040 7015 2041
rect 6957 2036 6966 2040
rect 6629 1999 6695 2000
rect 6629 1950 6682 1999
rect 6629 1664 6639 1950
rect 6805 1664 6815 2036
rect 6847 1664 6857 2036
rect 6907 1664 6917 2036
rect 6949 2000 6966 2036
rect 7006 2000 7015 2040
rect 7277 2040 7335 2041
rect 7277 2036 7286 2040
rect 6949 1999 7015 2000
rect 6949 1950 7002 1999
rect 6949 1664 6959 1950
rect 7125 1664 7135 2036
rect 7167 1664 7177 2036
rect 7227 1664 7237 2036
rect 7269 2000 7286 2036
rect 7326 2000 7335 2040
rect 7917 2040 7975 2041
rect 7917 2036 7926 2040
rect 7269 1999 7335 2000
rect 7269 1950 7322 1999
rect 7269 1664 7279 1950
rect 6491 100 6531 1664
rect 6811 100 6851 1664
rect 7131 100 7171 1664
rect 7406 564 7416 2036
rect 7448 564 7458 2036
rect 7586 564 7596 2036
rect 7628 2004 7768 2036
rect 7628 564 7638 2004
rect 7412 100 7452 564
rect 7758 264 7768 2004
rect 7800 264 7810 2036
rect 7874 264 7884 2036
rect 7916 2000 7926 2036
rect 7966 2000 7975 2040
rect 7916 1999 7975 2000
rect 7916 1950 7962 1999
rect 7916 264 7926 1950
rect 0 66 13764 100
rect 0 34 80 66
rect 13684 34 13764 66
rect 0 0 13764 34
<< via1 >>
rect 790 2832 809 2868
rect 809 2832 830 2868
rect 1596 2832 1615 2868
rect 1615 2832 1636 2868
rect 2402 2832 2421 2868
rect 2421 2832 2442 2868
rect 3208 2832 3227 2868
rect 3227 2832 3248 2868
rect 4014 2832 4033 2868
rect 4033 2832 4054 2868
rect 4820 2832 4839 2868
rect 4839 2832 4860 2868
rect 5626 2832 5645 2868
rect 5645 2832 5666 2868
rect 6332 2832 6353 2868
rect 6353 2832 6372 2868
rect 790 2828 830 2832
rect 1596 2828 1636 2832
rect 2402 2828 2442 2832
rect 3208 2828 3248 2832
rect 4014 2828 4054 2832
rect 4820 2828 4860 2832
rect 5626 2828 5666 2832
rect 6332 2828 6372 2832
rect 6646 2828 6686 2868
rect 6966 2828 7006 2868
rect 7286 2828 7326 2868
rect 8032 2832 8051 2868
rect 8051 2832 8072 2868
rect 8838 2832 8857 2868
rect 8857 2832 8878 2868
rect 9644 2832 9663 2868
rect 9663 2832 9684 2868
rect 10450 2832 10469 2868
rect 10469 2832 10490 2868
rect 11256 2832 11275 2868
rect 11275 2832 11296 2868
rect 12062 2832 12081 2868
rect 12081 2832 12102 2868
rect 12868 2832 12887 2868
rect 12887 2832 12908 2868
rect 13574 2832 13595 2868
rect 13595 2832 13614 2868
rect 8032 2828 8072 2832
rect 8838 2828 8878 2832
rect 9644 2828 9684 2832
rect 10450 2828 10490 2832
rect 11256 2828 11296 2832
rect 12062 2828 12102 2832
rect 12868 2828 12908 2832
rect 13574 2828 13614 2832
rect 260 2758 300 2781
rect 260 2741 300 2758
rect 580 2758 584 2781
rect 584 2758 616 2781
rect 616 2758 620 2781
rect 580 2741 620 2758
rect 1143 2758 1183 2781
rect 1949 2758 1989 2781
rect 2755 2758 2795 2781
rect 3561 2758 3601 2781
rect 4367 2758 4407 2781
rect 5173 2758 5213 2781
rect 5979 2758 6019 2781
rect 1143 2741 1183 2758
rect 1949 2741 1989 2758
rect 2755 2741 2795 2758
rect 3561 2741 3601 2758
rect 4367 2741 4407 2758
rect 5173 2741 5213 2758
rect 5979 2741 6019 2758
rect 6542 2758 6546 2781
rect 6546 2758 6578 2781
rect 6578 2758 6582 2781
rect 6542 2741 6582 2758
rect 6862 2758 6866 2781
rect 6866 2758 6898 2781
rect 6898 2758 6902 2781
rect 6862 2741 6902 2758
rect 7182 2758 7186 2781
rect 7186 2758 7218 2781
rect 7218 2758 7222 2781
rect 7182 2741 7222 2758
rect 7502 2758 7542 2781
rect 7502 2741 7542 2758
rect 7822 2758 7826 2781
rect 7826 2758 7858 2781
rect 7858 2758 7862 2781
rect 7822 2741 7862 2758
rect 8385 2758 8425 2781
rect 9191 2758 9231 2781
rect 9997 2758 10037 2781
rect 10803 2758 10843 2781
rect 11609 2758 11649 2781
rect 12415 2758 12455 2781
rect 13221 2758 13261 2781
rect 8385 2741 8425 2758
rect 9191 2741 9231 2758
rect 9997 2741 10037 2758
rect 10803 2741 10843 2758
rect 11609 2741 11649 2758
rect 12415 2741 12455 2758
rect 13221 2741 13261 2758
rect 260 2110 300 2127
rect 260 2087 300 2110
rect 580 2110 620 2127
rect 580 2087 584 2110
rect 584 2087 616 2110
rect 616 2087 620 2110
rect 6542 2110 6582 2127
rect 6542 2087 6546 2110
rect 6546 2087 6578 2110
rect 6578 2087 6582 2110
rect 6862 2110 6902 2127
rect 6862 2087 6866 2110
rect 6866 2087 6898 2110
rect 6898 2087 6902 2110
rect 7182 2110 7222 2127
rect 7182 2087 7186 2110
rect 7186 2087 7218 2110
rect 7218 2087 7222 2110
rect 7502 2110 7542 2127
rect 7502 2087 7542 2110
rect 7822 2110 7862 2127
rect 7822 2087 7826 2110
rect 7826 2087 7858 2110
rect 7858 2087 7862 2110
rect 684 2000 724 2040
rect 6646 2000 6686 2040
rect 6966 2000 7006 2040
rect 7286 2000 7326 2040
rect 7926 2000 7966 2040
<< metal2 >>
rect 781 2868 839 2877
rect 781 2828 790 2868
rect 830 2828 839 2868
rect 251 2781 309 2828
rect 251 2708 260 2781
rect 300 2708 309 2781
rect 251 2699 309 2708
rect 571 2781 629 2790
rect 571 2741 580 2781
rect 620 2741 629 2781
rect 571 2244 629 2741
rect 571 2204 580 2244
rect 620 2204 629 2244
rect 251 2160 309 2169
rect 251 2087 260 2160
rect 300 2087 309 2160
rect 251 2040 309 2087
rect 571 2127 629 2204
rect 571 2087 580 2127
rect 620 2087 629 2127
rect 571 2078 629 2087
rect 675 2328 733 2337
rect 675 2288 684 2328
rect 724 2288 733 2328
rect 675 2040 733 2288
rect 781 2328 839 2828
rect 1587 2868 1645 2877
rect 1587 2828 1596 2868
rect 1636 2828 1645 2868
rect 1134 2781 1192 2790
rect 1134 2741 1143 2781
rect 1183 2741 1192 2781
rect 1134 2496 1192 2741
rect 1134 2456 1143 2496
rect 1183 2456 1192 2496
rect 1134 2447 1192 2456
rect 781 2288 790 2328
rect 830 2288 839 2328
rect 781 2279 839 2288
rect 1587 2328 1645 2828
rect 2393 2868 2451 2877
rect 2393 2828 2402 2868
rect 2442 2828 2451 2868
rect 1940 2781 1998 2790
rect 1940 2741 1949 2781
rect 1989 2741 1998 2781
rect 1940 2580 1998 2741
rect 1940 2540 1949 2580
rect 1989 2540 1998 2580
rect 1940 2531 1998 2540
rect 1587 2288 1596 2328
rect 1636 2288 1645 2328
rect 1587 2279 1645 2288
rect 2393 2328 2451 2828
rect 3199 2868 3257 2877
rect 3199 2828 3208 2868
rect 3248 2828 3257 2868
rect 2746 2781 2804 2790
rect 2746 2741 2755 2781
rect 2795 2741 2804 2781
rect 2746 2580 2804 2741
rect 2746 2540 2755 2580
rect 2795 2540 2804 2580
rect 2746 2531 2804 2540
rect 2393 2288 2402 2328
rect 2442 2288 2451 2328
rect 2393 2279 2451 2288
rect 3199 2328 3257 2828
rect 4005 2868 4063 2877
rect 4005 2828 4014 2868
rect 4054 2828 4063 2868
rect 3552 2781 3610 2790
rect 3552 2741 3561 2781
rect 3601 2741 3610 2781
rect 3552 2664 3610 2741
rect 3552 2624 3561 2664
rect 3601 2624 3610 2664
rect 3552 2615 3610 2624
rect 3199 2288 3208 2328
rect 3248 2288 3257 2328
rect 3199 2279 3257 2288
rect 4005 2328 4063 2828
rect 4811 2868 4869 2877
rect 4811 2828 4820 2868
rect 4860 2828 4869 2868
rect 4358 2781 4416 2790
rect 4358 2741 4367 2781
rect 4407 2741 4416 2781
rect 4358 2664 4416 2741
rect 4358 2624 4367 2664
rect 4407 2624 4416 2664
rect 4358 2615 4416 2624
rect 4005 2288 4014 2328
rect 4054 2288 4063 2328
rect 4005 2279 4063 2288
rect 4811 2328 4869 2828
rect 5617 2868 5675 2877
rect 5617 2828 5626 2868
rect 5666 2828 5675 2868
rect 5164 2781 5222 2790
rect 5164 2741 5173 2781
rect 5213 2741 5222 2781
rect 5164 2664 5222 2741
rect 5164 2624 5173 2664
rect 5213 2624 5222 2664
rect 5164 2615 5222 2624
rect 4811 2288 4820 2328
rect 4860 2288 4869 2328
rect 4811 2279 4869 2288
rect 5617 2328 5675 2828
rect 6323 2868 6381 2877
rect 6323 2828 6332 2868
rect 6372 2828 6381 2868
rect 5970 2781 6028 2790
rect 5970 2741 5979 2781
rect 6019 2741 6028 2781
rect 5970 2664 6028 2741
rect 5970 2624 5979 2664
rect 6019 2624 6028 2664
rect 5970 2615 6028 2624
rect 5617 2288 5626 2328
rect 5666 2288 5675 2328
rect 5617 2279 5675 2288
rect 6323 2328 6381 2828
rect 6637 2868 6695 2877
rect 6637 2828 6646 2868
rect 6686 2828 6695 2868
rect 6323 2288 6332 2328
rect 6372 2288 6381 2328
rect 6323 2279 6381 2288
rect 6533 2781 6591 2790
rect 6533 2741 6542 2781
rect 6582 2741 6591 2781
rect 6533 2244 6591 2741
rect 6533 2204 6542 2244
rect 6582 2204 6591 2244
rect 6533 2127 6591 2204
rect 6533 2087 6542 2127
rect 6582 2087 6591 2127
rect 6533 2078 6591 2087
rect 6637 2496 6695 2828
rect 6957 2868 7015 2877
rect 6957 2828 6966 2868
rect 7006 2828 7015 2868
rect 6637 2456 6646 2496
rect 6686 2456 6695 2496
rect 675 2000 684 2040
rect 724 2000 733 2040
rect 675 1991 733 2000
rect 6637 2040 6695 2456
rect 6853 2781 6911 2790
rect 6853 2741 6862 2781
rect 6902 2741 6911 2781
rect 6853 2244 6911 2741
rect 6853 2204 6862 2244
rect 6902 2204 6911 2244
rect 6853 2127 6911 2204
rect 6853 2087 6862 2127
rect 6902 2087 6911 2127
rect 6853 2078 6911 2087
rect 6957 2580 7015 2828
rect 7277 2868 7335 2877
rect 7277 2828 7286 2868
rect 7326 2828 7335 2868
rect 8023 2868 8081 2877
rect 8023 2828 8032 2868
rect 8072 2828 8081 2868
rect 6957 2540 6966 2580
rect 7006 2540 7015 2580
rect 6637 2000 6646 2040
rect 6686 2000 6695 2040
rect 6637 1991 6695 2000
rect 6957 2040 7015 2540
rect 7173 2781 7231 2790
rect 7173 2741 7182 2781
rect 7222 2741 7231 2781
rect 7173 2244 7231 2741
rect 7173 2204 7182 2244
rect 7222 2204 7231 2244
rect 7173 2127 7231 2204
rect 7173 2087 7182 2127
rect 7222 2087 7231 2127
rect 7173 2078 7231 2087
rect 7277 2664 7335 2828
rect 7493 2781 7551 2828
rect 7493 2708 7502 2781
rect 7542 2708 7551 2781
rect 7493 2699 7551 2708
rect 7813 2781 7871 2790
rect 7813 2741 7822 2781
rect 7862 2741 7871 2781
rect 7277 2624 7286 2664
rect 7326 2624 7335 2664
rect 6957 2000 6966 2040
rect 7006 2000 7015 2040
rect 6957 1991 7015 2000
rect 7277 2040 7335 2624
rect 7813 2328 7871 2741
rect 7813 2288 7822 2328
rect 7862 2288 7871 2328
rect 7493 2160 7551 2169
rect 7493 2087 7502 2160
rect 7542 2087 7551 2160
rect 7493 2040 7551 2087
rect 7813 2127 7871 2288
rect 7813 2087 7822 2127
rect 7862 2087 7871 2127
rect 7813 2078 7871 2087
rect 7917 2412 7975 2421
rect 7917 2372 7926 2412
rect 7966 2372 7975 2412
rect 7917 2040 7975 2372
rect 8023 2412 8081 2828
rect 8829 2868 8887 2877
rect 8829 2828 8838 2868
rect 8878 2828 8887 2868
rect 8376 2781 8434 2790
rect 8376 2741 8385 2781
rect 8425 2741 8434 2781
rect 8376 2496 8434 2741
rect 8376 2456 8385 2496
rect 8425 2456 8434 2496
rect 8376 2447 8434 2456
rect 8023 2372 8032 2412
rect 8072 2372 8081 2412
rect 8023 2363 8081 2372
rect 8829 2412 8887 2828
rect 9635 2868 9693 2877
rect 9635 2828 9644 2868
rect 9684 2828 9693 2868
rect 9182 2781 9240 2790
rect 9182 2741 9191 2781
rect 9231 2741 9240 2781
rect 9182 2580 9240 2741
rect 9182 2540 9191 2580
rect 9231 2540 9240 2580
rect 9182 2531 9240 2540
rect 8829 2372 8838 2412
rect 8878 2372 8887 2412
rect 8829 2363 8887 2372
rect 9635 2412 9693 2828
rect 10441 2868 10499 2877
rect 10441 2828 10450 2868
rect 10490 2828 10499 2868
rect 9988 2781 10046 2790
rect 9988 2741 9997 2781
rect 10037 2741 10046 2781
rect 9988 2580 10046 2741
rect 9988 2540 9997 2580
rect 10037 2540 10046 2580
rect 9988 2531 10046 2540
rect 9635 2372 9644 2412
rect 9684 2372 9693 2412
rect 9635 2363 9693 2372
rect 10441 2412 10499 2828
rect 11247 2868 11305 2877
rect 11247 2828 11256 2868
rect 11296 2828 11305 2868
rect 10794 2781 10852 2790
rect 10794 2741 10803 2781
rect 10843 2741 10852 2781
rect 10794 2664 10852 2741
rect 10794 2624 10803 2664
rect 10843 2624 10852 2664
rect 10794 2615 10852 2624
rect 10441 2372 10450 2412
rect 10490 2372 10499 2412
rect 10441 2363 10499 2372
rect 11247 2412 11305 2828
rect 12053 2868 12111 2877
rect 12053 2828 12062 2868
rect 12102 2828 12111 2868
rect 11600 2781 11658 2790
rect 11600 2741 11609 2781
rect 11649 2741 11658 2781
rect 11600 2664 11658 2741
rect 11600 2624 11609 2664
rect 11649 2624 11658 2664
rect 11600 2615 11658 2624
rect 11247 2372 11256 2412
rect 11296 2372 11305 2412
rect 11247 2363 11305 2372
rect 12053 2412 12111 2828
rect 12859 2868 12917 2877
rect 12859 2828 12868 2868
rect 12908 2828 12917 2868
rect 12406 2781 12464 2790
rect 12406 2741 12415 2781
rect 12455 2741 12464 2781
rect 12406 2664 12464 2741
rect 12406 2624 12415 2664
rect 12455 2624 12464 2664
rect 12406 2615 12464 2624
rect 12053 2372 12062 2412
rect 12102 2372 12111 2412
rect 12053 2363 12111 2372
rect 12859 2412 12917 2828
rect 13565 2868 13623 2877
rect 13565 2828 13574 2868
rect 13614 2828 13623 2868
rect 13212 2781 13270 2790
rect 13212 2741 13221 2781
rect 13261 2741 13270 2781
rect 13212 2664 13270 2741
rect 13212 2624 13221 2664
rect 13261 2624 13270 2664
rect 13212 2615 13270 2624
rect 12859 2372 12868 2412
rect 12908 2372 12917 2412
rect 12859 2363 12917 2372
rect 13565 2412 13623 2828
rect 13565 2372 13574 2412
rect 13614 2372 13623 2412
rect 13565 2363 13623 2372
rect 7277 2000 7286 2040
rect 7326 2000 7335 2040
rect 7277 1991 7335 2000
rect 7917 2000 7926 2040
rect 7966 2000 7975 2040
rect 7917 1991 7975 2000
<< via2 >>
rect 260 2741 300 2748
rect 260 2708 300 2741
rect 580 2204 620 2244
rect 260 2127 300 2160
rect 260 2120 300 2127
rect 684 2288 724 2328
rect 1143 2456 1183 2496
rect 790 2288 830 2328
rect 1949 2540 1989 2580
rect 1596 2288 1636 2328
rect 2755 2540 2795 2580
rect 2402 2288 2442 2328
rect 3561 2624 3601 2664
rect 3208 2288 3248 2328
rect 4367 2624 4407 2664
rect 4014 2288 4054 2328
rect 5173 2624 5213 2664
rect 4820 2288 4860 2328
rect 5979 2624 6019 2664
rect 5626 2288 5666 2328
rect 6332 2288 6372 2328
rect 6542 2204 6582 2244
rect 6646 2456 6686 2496
rect 6862 2204 6902 2244
rect 6966 2540 7006 2580
rect 7182 2204 7222 2244
rect 7502 2741 7542 2748
rect 7502 2708 7542 2741
rect 7286 2624 7326 2664
rect 7822 2288 7862 2328
rect 7502 2127 7542 2160
rect 7502 2120 7542 2127
rect 7926 2372 7966 2412
rect 8385 2456 8425 2496
rect 8032 2372 8072 2412
rect 9191 2540 9231 2580
rect 8838 2372 8878 2412
rect 9997 2540 10037 2580
rect 9644 2372 9684 2412
rect 10803 2624 10843 2664
rect 10450 2372 10490 2412
rect 11609 2624 11649 2664
rect 11256 2372 11296 2412
rect 12415 2624 12455 2664
rect 12062 2372 12102 2412
rect 13221 2624 13261 2664
rect 12868 2372 12908 2412
rect 13574 2372 13614 2412
<< metal3 >>
rect 0 2708 260 2748
rect 300 2708 7502 2748
rect 7542 2708 7551 2748
rect 3552 2624 3561 2664
rect 3601 2624 4367 2664
rect 4407 2624 5173 2664
rect 5213 2624 5979 2664
rect 6019 2624 7286 2664
rect 7326 2624 10803 2664
rect 10843 2624 11609 2664
rect 11649 2624 12415 2664
rect 12455 2624 13221 2664
rect 13261 2624 13270 2664
rect 1940 2540 1949 2580
rect 1989 2540 2755 2580
rect 2795 2540 6966 2580
rect 7006 2540 9191 2580
rect 9231 2540 9997 2580
rect 10037 2540 10046 2580
rect 1134 2456 1143 2496
rect 1183 2456 6646 2496
rect 6686 2456 8385 2496
rect 8425 2456 8434 2496
rect 7917 2372 7926 2412
rect 7966 2372 8032 2412
rect 8072 2372 8838 2412
rect 8878 2372 9644 2412
rect 9684 2372 10450 2412
rect 10490 2372 11256 2412
rect 11296 2372 12062 2412
rect 12102 2372 12868 2412
rect 12908 2372 13574 2412
rect 13614 2372 13764 2412
rect 675 2288 684 2328
rect 724 2288 790 2328
rect 830 2288 1596 2328
rect 1636 2288 2402 2328
rect 2442 2288 3208 2328
rect 3248 2288 4014 2328
rect 4054 2288 4820 2328
rect 4860 2288 5626 2328
rect 5666 2288 6332 2328
rect 6372 2288 7822 2328
rect 7862 2288 7871 2328
rect 0 2204 580 2244
rect 620 2204 629 2244
rect 6533 2204 6542 2244
rect 6582 2204 6683 2244
rect 6853 2204 6862 2244
rect 6902 2204 7003 2244
rect 7173 2204 7182 2244
rect 7222 2204 7323 2244
rect 0 2120 260 2160
rect 300 2120 7502 2160
rect 7542 2120 7551 2160
<< labels >>
rlabel metal3 0 2204 60 2244 0 in
port 1 nsew
rlabel metal3 13704 2372 13764 2412 0 out
port 2 nsew
rlabel metal3 0 2120 60 2160 0 vcn
port 3 nsew
rlabel metal3 0 2708 60 2748 0 vcp
port 4 nsew
rlabel metal3 6533 2204 6593 2244 0 b0
port 5 nsew
rlabel metal3 6853 2204 6913 2244 0 b1
port 6 nsew
rlabel metal3 7173 2204 7233 2244 0 b2
port 7 nsew
rlabel metal1 0 5968 100 6068 0 vdd
port 8 nsew
rlabel metal1 0 0 100 100 0 vss
port 9 nsew
<< end >>
