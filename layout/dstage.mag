magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797965193
<< nwell >>
rect 0 1582 10844 3682
<< nmos >>
rect 228 290 332 850
rect 587 610 613 850
rect 4449 610 4475 850
rect 4769 250 4795 850
rect 5089 450 5115 850
rect 5409 450 5435 850
rect 5729 450 5755 850
rect 6010 290 6114 850
rect 6369 610 6395 850
rect 10231 610 10257 850
rect 10551 250 10577 850
<< pmos >>
rect 228 1702 332 2822
rect 587 1702 613 2182
rect 863 1702 1163 1862
rect 1369 1702 1669 1862
rect 1875 1702 2175 1862
rect 2381 1702 2681 1862
rect 2887 1702 3187 1862
rect 3393 1702 3693 1862
rect 3899 1702 4199 1862
rect 4449 1702 4475 2302
rect 4769 1702 4795 3402
rect 5089 1702 5115 1902
rect 5409 1702 5435 1902
rect 5729 1702 5755 1902
rect 6010 1702 6114 2822
rect 6369 1702 6395 2182
rect 6645 1702 6945 1862
rect 7151 1702 7451 1862
rect 7657 1702 7957 1862
rect 8163 1702 8463 1862
rect 8669 1702 8969 1862
rect 9175 1702 9475 1862
rect 9681 1702 9981 1862
rect 10231 1702 10257 2302
rect 10551 1702 10577 3402
<< ndiff >>
rect 160 836 228 850
rect 160 304 174 836
rect 206 304 228 836
rect 160 290 228 304
rect 332 836 400 850
rect 332 304 354 836
rect 386 304 400 836
rect 519 836 587 850
rect 519 624 533 836
rect 565 624 587 836
rect 519 610 587 624
rect 613 836 681 850
rect 613 624 635 836
rect 667 624 681 836
rect 613 610 681 624
rect 4381 836 4449 850
rect 4381 624 4395 836
rect 4427 624 4449 836
rect 4381 610 4449 624
rect 4475 836 4543 850
rect 4475 624 4497 836
rect 4529 624 4543 836
rect 4475 610 4543 624
rect 4701 836 4769 850
rect 332 290 400 304
rect 4701 264 4715 836
rect 4747 264 4769 836
rect 4701 250 4769 264
rect 4795 836 4863 850
rect 4795 264 4817 836
rect 4849 264 4863 836
rect 5021 836 5089 850
rect 5021 464 5035 836
rect 5067 464 5089 836
rect 5021 450 5089 464
rect 5115 836 5183 850
rect 5115 464 5137 836
rect 5169 464 5183 836
rect 5115 450 5183 464
rect 5341 836 5409 850
rect 5341 464 5355 836
rect 5387 464 5409 836
rect 5341 450 5409 464
rect 5435 836 5503 850
rect 5435 464 5457 836
rect 5489 464 5503 836
rect 5435 450 5503 464
rect 5661 836 5729 850
rect 5661 464 5675 836
rect 5707 464 5729 836
rect 5661 450 5729 464
rect 5755 836 5823 850
rect 5755 464 5777 836
rect 5809 464 5823 836
rect 5755 450 5823 464
rect 5942 836 6010 850
rect 5942 304 5956 836
rect 5988 304 6010 836
rect 5942 290 6010 304
rect 6114 836 6182 850
rect 6114 304 6136 836
rect 6168 304 6182 836
rect 6301 836 6369 850
rect 6301 624 6315 836
rect 6347 624 6369 836
rect 6301 610 6369 624
rect 6395 836 6463 850
rect 6395 624 6417 836
rect 6449 624 6463 836
rect 6395 610 6463 624
rect 10163 836 10231 850
rect 10163 624 10177 836
rect 10209 624 10231 836
rect 10163 610 10231 624
rect 10257 836 10325 850
rect 10257 624 10279 836
rect 10311 624 10325 836
rect 10257 610 10325 624
rect 10483 836 10551 850
rect 6114 290 6182 304
rect 4795 250 4863 264
rect 10483 264 10497 836
rect 10529 264 10551 836
rect 10483 250 10551 264
rect 10577 836 10645 850
rect 10577 264 10599 836
rect 10631 264 10645 836
rect 10577 250 10645 264
<< pdiff >>
rect 4701 3388 4769 3402
rect 160 2808 228 2822
rect 160 1716 174 2808
rect 206 1716 228 2808
rect 160 1702 228 1716
rect 332 2808 400 2822
rect 332 1716 354 2808
rect 386 1716 400 2808
rect 4381 2288 4449 2302
rect 332 1702 400 1716
rect 519 2168 587 2182
rect 519 1716 533 2168
rect 565 1716 587 2168
rect 519 1702 587 1716
rect 613 2168 681 2182
rect 613 1716 635 2168
rect 667 1716 681 2168
rect 613 1702 681 1716
rect 795 1848 863 1862
rect 795 1716 809 1848
rect 841 1716 863 1848
rect 795 1702 863 1716
rect 1163 1848 1231 1862
rect 1163 1716 1185 1848
rect 1217 1716 1231 1848
rect 1163 1702 1231 1716
rect 1301 1848 1369 1862
rect 1301 1716 1315 1848
rect 1347 1716 1369 1848
rect 1301 1702 1369 1716
rect 1669 1848 1737 1862
rect 1669 1716 1691 1848
rect 1723 1716 1737 1848
rect 1669 1702 1737 1716
rect 1807 1848 1875 1862
rect 1807 1716 1821 1848
rect 1853 1716 1875 1848
rect 1807 1702 1875 1716
rect 2175 1848 2243 1862
rect 2175 1716 2197 1848
rect 2229 1716 2243 1848
rect 2175 1702 2243 1716
rect 2313 1848 2381 1862
rect 2313 1716 2327 1848
rect 2359 1716 2381 1848
rect 2313 1702 2381 1716
rect 2681 1848 2749 1862
rect 2681 1716 2703 1848
rect 2735 1716 2749 1848
rect 2681 1702 2749 1716
rect 2819 1848 2887 1862
rect 2819 1716 2833 1848
rect 2865 1716 2887 1848
rect 2819 1702 2887 1716
rect 3187 1848 3255 1862
rect 3187 1716 3209 1848
rect 3241 1716 3255 1848
rect 3187 1702 3255 1716
rect 3325 1848 3393 1862
rect 3325 1716 3339 1848
rect 3371 1716 3393 1848
rect 3325 1702 3393 1716
rect 3693 1848 3761 1862
rect 3693 1716 3715 1848
rect 3747 1716 3761 1848
rect 3693 1702 3761 1716
rect 3831 1848 3899 1862
rect 3831 1716 3845 1848
rect 3877 1716 3899 1848
rect 3831 1702 3899 1716
rect 4199 1848 4267 1862
rect 4199 1716 4221 1848
rect 4253 1716 4267 1848
rect 4199 1702 4267 1716
rect 4381 1716 4395 2288
rect 4427 1716 4449 2288
rect 4381 1702 4449 1716
rect 4475 2288 4543 2302
rect 4475 1716 4497 2288
rect 4529 1716 4543 2288
rect 4475 1702 4543 1716
rect 4701 1716 4715 3388
rect 4747 1716 4769 3388
rect 4701 1702 4769 1716
rect 4795 3388 4863 3402
rect 4795 1716 4817 3388
rect 4849 1716 4863 3388
rect 10483 3388 10551 3402
rect 5942 2808 6010 2822
rect 4795 1702 4863 1716
rect 5021 1888 5089 1902
rect 5021 1716 5035 1888
rect 5067 1716 5089 1888
rect 5021 1702 5089 1716
rect 5115 1888 5183 1902
rect 5115 1716 5137 1888
rect 5169 1716 5183 1888
rect 5115 1702 5183 1716
rect 5341 1888 5409 1902
rect 5341 1716 5355 1888
rect 5387 1716 5409 1888
rect 5341 1702 5409 1716
rect 5435 1888 5503 1902
rect 5435 1716 5457 1888
rect 5489 1716 5503 1888
rect 5435 1702 5503 1716
rect 5661 1888 5729 1902
rect 5661 1716 5675 1888
rect 5707 1716 5729 1888
rect 5661 1702 5729 1716
rect 5755 1888 5823 1902
rect 5755 1716 5777 1888
rect 5809 1716 5823 1888
rect 5755 1702 5823 1716
rect 5942 1716 5956 2808
rect 5988 1716 6010 2808
rect 5942 1702 6010 1716
rect 6114 2808 6182 2822
rect 6114 1716 6136 2808
rect 6168 1716 6182 2808
rect 10163 2288 10231 2302
rect 6114 1702 6182 1716
rect 6301 2168 6369 2182
rect 6301 1716 6315 2168
rect 6347 1716 6369 2168
rect 6301 1702 6369 1716
rect 6395 2168 6463 2182
rect 6395 1716 6417 2168
rect 6449 1716 6463 2168
rect 6395 1702 6463 1716
rect 6577 1848 6645 1862
rect 6577 1716 6591 1848
rect 6623 1716 6645 1848
rect 6577 1702 6645 1716
rect 6945 1848 7013 1862
rect 6945 1716 6967 1848
rect 6999 1716 7013 1848
rect 6945 1702 7013 1716
rect 7083 1848 7151 1862
rect 7083 1716 7097 1848
rect 7129 1716 7151 1848
rect 7083 1702 7151 1716
rect 7451 1848 7519 1862
rect 7451 1716 7473 1848
rect 7505 1716 7519 1848
rect 7451 1702 7519 1716
rect 7589 1848 7657 1862
rect 7589 1716 7603 1848
rect 7635 1716 7657 1848
rect 7589 1702 7657 1716
rect 7957 1848 8025 1862
rect 7957 1716 7979 1848
rect 8011 1716 8025 1848
rect 7957 1702 8025 1716
rect 8095 1848 8163 1862
rect 8095 1716 8109 1848
rect 8141 1716 8163 1848
rect 8095 1702 8163 1716
rect 8463 1848 8531 1862
rect 8463 1716 8485 1848
rect 8517 1716 8531 1848
rect 8463 1702 8531 1716
rect 8601 1848 8669 1862
rect 8601 1716 8615 1848
rect 8647 1716 8669 1848
rect 8601 1702 8669 1716
rect 8969 1848 9037 1862
rect 8969 1716 8991 1848
rect 9023 1716 9037 1848
rect 8969 1702 9037 1716
rect 9107 1848 9175 1862
rect 9107 1716 9121 1848
rect 9153 1716 9175 1848
rect 9107 1702 9175 1716
rect 9475 1848 9543 1862
rect 9475 1716 9497 1848
rect 9529 1716 9543 1848
rect 9475 1702 9543 1716
rect 9613 1848 9681 1862
rect 9613 1716 9627 1848
rect 9659 1716 9681 1848
rect 9613 1702 9681 1716
rect 9981 1848 10049 1862
rect 9981 1716 10003 1848
rect 10035 1716 10049 1848
rect 9981 1702 10049 1716
rect 10163 1716 10177 2288
rect 10209 1716 10231 2288
rect 10163 1702 10231 1716
rect 10257 2288 10325 2302
rect 10257 1716 10279 2288
rect 10311 1716 10325 2288
rect 10257 1702 10325 1716
rect 10483 1716 10497 3388
rect 10529 1716 10551 3388
rect 10483 1702 10551 1716
rect 10577 3388 10645 3402
rect 10577 1716 10599 3388
rect 10631 1716 10645 3388
rect 10577 1702 10645 1716
<< ndiffc >>
rect 174 304 206 836
rect 354 304 386 836
rect 533 624 565 836
rect 635 624 667 836
rect 4395 624 4427 836
rect 4497 624 4529 836
rect 4715 264 4747 836
rect 4817 264 4849 836
rect 5035 464 5067 836
rect 5137 464 5169 836
rect 5355 464 5387 836
rect 5457 464 5489 836
rect 5675 464 5707 836
rect 5777 464 5809 836
rect 5956 304 5988 836
rect 6136 304 6168 836
rect 6315 624 6347 836
rect 6417 624 6449 836
rect 10177 624 10209 836
rect 10279 624 10311 836
rect 10497 264 10529 836
rect 10599 264 10631 836
<< pdiffc >>
rect 174 1716 206 2808
rect 354 1716 386 2808
rect 533 1716 565 2168
rect 635 1716 667 2168
rect 809 1716 841 1848
rect 1185 1716 1217 1848
rect 1315 1716 1347 1848
rect 1691 1716 1723 1848
rect 1821 1716 1853 1848
rect 2197 1716 2229 1848
rect 2327 1716 2359 1848
rect 2703 1716 2735 1848
rect 2833 1716 2865 1848
rect 3209 1716 3241 1848
rect 3339 1716 3371 1848
rect 3715 1716 3747 1848
rect 3845 1716 3877 1848
rect 4221 1716 4253 1848
rect 4395 1716 4427 2288
rect 4497 1716 4529 2288
rect 4715 1716 4747 3388
rect 4817 1716 4849 3388
rect 5035 1716 5067 1888
rect 5137 1716 5169 1888
rect 5355 1716 5387 1888
rect 5457 1716 5489 1888
rect 5675 1716 5707 1888
rect 5777 1716 5809 1888
rect 5956 1716 5988 2808
rect 6136 1716 6168 2808
rect 6315 1716 6347 2168
rect 6417 1716 6449 2168
rect 6591 1716 6623 1848
rect 6967 1716 6999 1848
rect 7097 1716 7129 1848
rect 7473 1716 7505 1848
rect 7603 1716 7635 1848
rect 7979 1716 8011 1848
rect 8109 1716 8141 1848
rect 8485 1716 8517 1848
rect 8615 1716 8647 1848
rect 8991 1716 9023 1848
rect 9121 1716 9153 1848
rect 9497 1716 9529 1848
rect 9627 1716 9659 1848
rect 10003 1716 10035 1848
rect 10177 1716 10209 2288
rect 10279 1716 10311 2288
rect 10497 1716 10529 3388
rect 10599 1716 10631 3388
<< psubdiff >>
rect 66 66 10778 80
rect 66 34 80 66
rect 10764 34 10778 66
rect 66 20 10778 34
<< nsubdiff >>
rect 66 3618 10778 3632
rect 66 3586 80 3618
rect 10764 3586 10778 3618
rect 66 3572 10778 3586
<< psubdiffcont >>
rect 80 34 10764 66
<< nsubdiffcont >>
rect 80 3586 10764 3618
<< poly >>
rect 4769 3402 4795 3438
rect 10551 3402 10577 3438
rect 228 2822 332 2858
rect 4449 2302 4475 2338
rect 587 2182 613 2218
rect 863 1862 1163 1898
rect 1369 1862 1669 1898
rect 1875 1862 2175 1898
rect 2381 1862 2681 1898
rect 2887 1862 3187 1898
rect 3393 1862 3693 1898
rect 3899 1862 4199 1898
rect 6010 2822 6114 2858
rect 5089 1902 5115 1938
rect 5409 1902 5435 1938
rect 5729 1902 5755 1938
rect 10231 2302 10257 2338
rect 6369 2182 6395 2218
rect 6645 1862 6945 1898
rect 7151 1862 7451 1898
rect 7657 1862 7957 1898
rect 8163 1862 8463 1898
rect 8669 1862 8969 1898
rect 9175 1862 9475 1898
rect 9681 1862 9981 1898
rect 228 1674 332 1702
rect 587 1688 613 1702
rect 228 1642 242 1674
rect 318 1642 332 1674
rect 228 1628 332 1642
rect 570 1674 630 1688
rect 570 1642 584 1674
rect 616 1642 630 1674
rect 570 1628 630 1642
rect 863 1674 1163 1702
rect 863 1642 877 1674
rect 1149 1642 1163 1674
rect 863 1628 1163 1642
rect 1369 1674 1669 1702
rect 1369 1642 1383 1674
rect 1655 1642 1669 1674
rect 1369 1628 1669 1642
rect 1875 1674 2175 1702
rect 1875 1642 1889 1674
rect 2161 1642 2175 1674
rect 1875 1628 2175 1642
rect 2381 1674 2681 1702
rect 2381 1642 2395 1674
rect 2667 1642 2681 1674
rect 2381 1628 2681 1642
rect 2887 1674 3187 1702
rect 2887 1642 2901 1674
rect 3173 1642 3187 1674
rect 2887 1628 3187 1642
rect 3393 1674 3693 1702
rect 3393 1642 3407 1674
rect 3679 1642 3693 1674
rect 3393 1628 3693 1642
rect 3899 1674 4199 1702
rect 4449 1688 4475 1702
rect 4769 1688 4795 1702
rect 5089 1688 5115 1702
rect 5409 1688 5435 1702
rect 5729 1688 5755 1702
rect 3899 1642 3913 1674
rect 4185 1642 4199 1674
rect 3899 1628 4199 1642
rect 4432 1674 4492 1688
rect 4432 1642 4446 1674
rect 4478 1642 4492 1674
rect 4432 1628 4492 1642
rect 4752 1674 4812 1688
rect 4752 1642 4766 1674
rect 4798 1642 4812 1674
rect 4752 1628 4812 1642
rect 5072 1674 5132 1688
rect 5072 1642 5086 1674
rect 5118 1642 5132 1674
rect 5072 1628 5132 1642
rect 5392 1674 5452 1688
rect 5392 1642 5406 1674
rect 5438 1642 5452 1674
rect 5392 1628 5452 1642
rect 5712 1674 5772 1688
rect 5712 1642 5726 1674
rect 5758 1642 5772 1674
rect 5712 1628 5772 1642
rect 6010 1674 6114 1702
rect 6369 1688 6395 1702
rect 6010 1642 6024 1674
rect 6100 1642 6114 1674
rect 6010 1628 6114 1642
rect 6352 1674 6412 1688
rect 6352 1642 6366 1674
rect 6398 1642 6412 1674
rect 6352 1628 6412 1642
rect 6645 1674 6945 1702
rect 6645 1642 6659 1674
rect 6931 1642 6945 1674
rect 6645 1628 6945 1642
rect 7151 1674 7451 1702
rect 7151 1642 7165 1674
rect 7437 1642 7451 1674
rect 7151 1628 7451 1642
rect 7657 1674 7957 1702
rect 7657 1642 7671 1674
rect 7943 1642 7957 1674
rect 7657 1628 7957 1642
rect 8163 1674 8463 1702
rect 8163 1642 8177 1674
rect 8449 1642 8463 1674
rect 8163 1628 8463 1642
rect 8669 1674 8969 1702
rect 8669 1642 8683 1674
rect 8955 1642 8969 1674
rect 8669 1628 8969 1642
rect 9175 1674 9475 1702
rect 9175 1642 9189 1674
rect 9461 1642 9475 1674
rect 9175 1628 9475 1642
rect 9681 1674 9981 1702
rect 10231 1688 10257 1702
rect 10551 1688 10577 1702
rect 9681 1642 9695 1674
rect 9967 1642 9981 1674
rect 9681 1628 9981 1642
rect 10214 1674 10274 1688
rect 10214 1642 10228 1674
rect 10260 1642 10274 1674
rect 10214 1628 10274 1642
rect 10534 1674 10594 1688
rect 10534 1642 10548 1674
rect 10580 1642 10594 1674
rect 10534 1628 10594 1642
rect 228 910 332 924
rect 228 878 242 910
rect 318 878 332 910
rect 228 850 332 878
rect 570 910 630 924
rect 570 878 584 910
rect 616 878 630 910
rect 570 864 630 878
rect 4432 910 4492 924
rect 4432 878 4446 910
rect 4478 878 4492 910
rect 4432 864 4492 878
rect 4752 910 4812 924
rect 4752 878 4766 910
rect 4798 878 4812 910
rect 4752 864 4812 878
rect 5072 910 5132 924
rect 5072 878 5086 910
rect 5118 878 5132 910
rect 5072 864 5132 878
rect 5392 910 5452 924
rect 5392 878 5406 910
rect 5438 878 5452 910
rect 5392 864 5452 878
rect 5712 910 5772 924
rect 5712 878 5726 910
rect 5758 878 5772 910
rect 5712 864 5772 878
rect 6010 910 6114 924
rect 6010 878 6024 910
rect 6100 878 6114 910
rect 587 850 613 864
rect 4449 850 4475 864
rect 4769 850 4795 864
rect 5089 850 5115 864
rect 5409 850 5435 864
rect 5729 850 5755 864
rect 6010 850 6114 878
rect 6352 910 6412 924
rect 6352 878 6366 910
rect 6398 878 6412 910
rect 6352 864 6412 878
rect 10214 910 10274 924
rect 10214 878 10228 910
rect 10260 878 10274 910
rect 10214 864 10274 878
rect 10534 910 10594 924
rect 10534 878 10548 910
rect 10580 878 10594 910
rect 10534 864 10594 878
rect 6369 850 6395 864
rect 10231 850 10257 864
rect 10551 850 10577 864
rect 587 574 613 610
rect 4449 574 4475 610
rect 228 254 332 290
rect 5089 414 5115 450
rect 5409 414 5435 450
rect 5729 414 5755 450
rect 6369 574 6395 610
rect 10231 574 10257 610
rect 6010 254 6114 290
rect 4769 214 4795 250
rect 10551 214 10577 250
<< polycont >>
rect 242 1642 318 1674
rect 584 1642 616 1674
rect 877 1642 1149 1674
rect 1383 1642 1655 1674
rect 1889 1642 2161 1674
rect 2395 1642 2667 1674
rect 2901 1642 3173 1674
rect 3407 1642 3679 1674
rect 3913 1642 4185 1674
rect 4446 1642 4478 1674
rect 4766 1642 4798 1674
rect 5086 1642 5118 1674
rect 5406 1642 5438 1674
rect 5726 1642 5758 1674
rect 6024 1642 6100 1674
rect 6366 1642 6398 1674
rect 6659 1642 6931 1674
rect 7165 1642 7437 1674
rect 7671 1642 7943 1674
rect 8177 1642 8449 1674
rect 8683 1642 8955 1674
rect 9189 1642 9461 1674
rect 9695 1642 9967 1674
rect 10228 1642 10260 1674
rect 10548 1642 10580 1674
rect 242 878 318 910
rect 584 878 616 910
rect 4446 878 4478 910
rect 4766 878 4798 910
rect 5086 878 5118 910
rect 5406 878 5438 910
rect 5726 878 5758 910
rect 6024 878 6100 910
rect 6366 878 6398 910
rect 10228 878 10260 910
rect 10548 878 10580 910
<< metal1 >>
rect 0 3618 10844 3652
rect 0 3586 80 3618
rect 10764 3586 10844 3618
rect 0 3552 10844 3586
rect 170 2808 210 3552
rect 164 1716 174 2808
rect 206 1716 216 2808
rect 344 1716 354 2808
rect 386 1748 396 2808
rect 4391 2288 4431 3552
rect 4711 3388 4751 3552
rect 523 1748 533 2168
rect 386 1716 533 1748
rect 565 1716 575 2168
rect 625 1716 635 2168
rect 667 1748 677 2168
rect 799 1802 809 1848
rect 794 1753 809 1802
rect 781 1752 809 1753
rect 781 1748 790 1752
rect 667 1716 790 1748
rect 841 1716 851 1848
rect 1175 1716 1185 1848
rect 1217 1748 1227 1848
rect 1305 1802 1315 1848
rect 1300 1753 1315 1802
rect 1287 1752 1315 1753
rect 1287 1748 1296 1752
rect 1217 1716 1296 1748
rect 1347 1716 1357 1848
rect 1681 1716 1691 1848
rect 1723 1748 1733 1848
rect 1811 1802 1821 1848
rect 1806 1753 1821 1802
rect 1793 1752 1821 1753
rect 1793 1748 1802 1752
rect 1723 1716 1802 1748
rect 1853 1716 1863 1848
rect 2187 1716 2197 1848
rect 2229 1748 2239 1848
rect 2317 1802 2327 1848
rect 2312 1753 2327 1802
rect 2299 1752 2327 1753
rect 2299 1748 2308 1752
rect 2229 1716 2308 1748
rect 2359 1716 2369 1848
rect 2693 1716 2703 1848
rect 2735 1748 2745 1848
rect 2823 1802 2833 1848
rect 2818 1753 2833 1802
rect 2805 1752 2833 1753
rect 2805 1748 2814 1752
rect 2735 1716 2814 1748
rect 2865 1716 2875 1848
rect 3199 1716 3209 1848
rect 3241 1748 3251 1848
rect 3329 1802 3339 1848
rect 3324 1753 3339 1802
rect 3311 1752 3339 1753
rect 3311 1748 3320 1752
rect 3241 1716 3320 1748
rect 3371 1716 3381 1848
rect 3705 1716 3715 1848
rect 3747 1748 3757 1848
rect 3835 1802 3845 1848
rect 3830 1753 3845 1802
rect 3817 1752 3845 1753
rect 3817 1748 3826 1752
rect 3747 1716 3826 1748
rect 3877 1716 3887 1848
rect 4211 1716 4221 1848
rect 4253 1802 4263 1848
rect 4253 1753 4268 1802
rect 4253 1752 4281 1753
rect 781 1712 790 1716
rect 830 1712 839 1716
rect 781 1711 839 1712
rect 1287 1712 1296 1716
rect 1336 1712 1345 1716
rect 1287 1711 1345 1712
rect 1793 1712 1802 1716
rect 1842 1712 1851 1716
rect 1793 1711 1851 1712
rect 2299 1712 2308 1716
rect 2348 1712 2357 1716
rect 2299 1711 2357 1712
rect 2805 1712 2814 1716
rect 2854 1712 2863 1716
rect 2805 1711 2863 1712
rect 3311 1712 3320 1716
rect 3360 1712 3369 1716
rect 3311 1711 3369 1712
rect 3817 1712 3826 1716
rect 3866 1712 3875 1716
rect 3817 1711 3875 1712
rect 4223 1712 4232 1716
rect 4272 1712 4281 1752
rect 4385 1716 4395 2288
rect 4427 1716 4437 2288
rect 4487 1716 4497 2288
rect 4529 1802 4539 2288
rect 4529 1753 4582 1802
rect 4529 1752 4595 1753
rect 4529 1716 4546 1752
rect 4223 1711 4281 1712
rect 4537 1712 4546 1716
rect 4586 1712 4595 1752
rect 4705 1716 4715 3388
rect 4747 1716 4757 3388
rect 4807 1716 4817 3388
rect 4849 1802 4859 3388
rect 5031 1888 5071 3552
rect 5351 1888 5391 3552
rect 5671 1888 5711 3552
rect 5952 2808 5992 3552
rect 4849 1753 4902 1802
rect 4849 1752 4915 1753
rect 4849 1716 4866 1752
rect 4537 1711 4595 1712
rect 4857 1712 4866 1716
rect 4906 1712 4915 1752
rect 5025 1716 5035 1888
rect 5067 1716 5077 1888
rect 5127 1716 5137 1888
rect 5169 1802 5179 1888
rect 5169 1753 5222 1802
rect 5169 1752 5235 1753
rect 5169 1716 5186 1752
rect 4857 1711 4915 1712
rect 5177 1712 5186 1716
rect 5226 1712 5235 1752
rect 5345 1716 5355 1888
rect 5387 1716 5397 1888
rect 5447 1716 5457 1888
rect 5489 1802 5499 1888
rect 5489 1753 5542 1802
rect 5489 1752 5555 1753
rect 5489 1716 5506 1752
rect 5177 1711 5235 1712
rect 5497 1712 5506 1716
rect 5546 1712 5555 1752
rect 5665 1716 5675 1888
rect 5707 1716 5717 1888
rect 5767 1716 5777 1888
rect 5809 1802 5819 1888
rect 5809 1753 5862 1802
rect 5809 1752 5875 1753
rect 5809 1716 5826 1752
rect 5497 1711 5555 1712
rect 5817 1712 5826 1716
rect 5866 1712 5875 1752
rect 5946 1716 5956 2808
rect 5988 1716 5998 2808
rect 6126 1716 6136 2808
rect 6168 1748 6178 2808
rect 10173 2288 10213 3552
rect 10493 3388 10533 3552
rect 6305 1748 6315 2168
rect 6168 1716 6315 1748
rect 6347 1716 6357 2168
rect 6407 1716 6417 2168
rect 6449 1748 6459 2168
rect 6581 1802 6591 1848
rect 6576 1753 6591 1802
rect 6563 1752 6591 1753
rect 6563 1748 6572 1752
rect 6449 1716 6572 1748
rect 6623 1716 6633 1848
rect 6957 1716 6967 1848
rect 6999 1748 7009 1848
rect 7087 1802 7097 1848
rect 7082 1753 7097 1802
rect 7069 1752 7097 1753
rect 7069 1748 7078 1752
rect 6999 1716 7078 1748
rect 7129 1716 7139 1848
rect 7463 1716 7473 1848
rect 7505 1748 7515 1848
rect 7593 1802 7603 1848
rect 7588 1753 7603 1802
rect 7575 1752 7603 1753
rect 7575 1748 7584 1752
rect 7505 1716 7584 1748
rect 7635 1716 7645 1848
rect 7969 1716 7979 1848
rect 8011 1748 8021 1848
rect 8099 1802 8109 1848
rect 8094 1753 8109 1802
rect 8081 1752 8109 1753
rect 8081 1748 8090 1752
rect 8011 1716 8090 1748
rect 8141 1716 8151 1848
rect 8475 1716 8485 1848
rect 8517 1748 8527 1848
rect 8605 1802 8615 1848
rect 8600 1753 8615 1802
rect 8587 1752 8615 1753
rect 8587 1748 8596 1752
rect 8517 1716 8596 1748
rect 8647 1716 8657 1848
rect 8981 1716 8991 1848
rect 9023 1748 9033 1848
rect 9111 1802 9121 1848
rect 9106 1753 9121 1802
rect 9093 1752 9121 1753
rect 9093 1748 9102 1752
rect 9023 1716 9102 1748
rect 9153 1716 9163 1848
rect 9487 1716 9497 1848
rect 9529 1748 9539 1848
rect 9617 1802 9627 1848
rect 9612 1753 9627 1802
rect 9599 1752 9627 1753
rect 9599 1748 9608 1752
rect 9529 1716 9608 1748
rect 9659 1716 9669 1848
rect 9993 1716 10003 1848
rect 10035 1802 10045 1848
rect 10035 1753 10050 1802
rect 10035 1752 10063 1753
rect 5817 1711 5875 1712
rect 6563 1712 6572 1716
rect 6612 1712 6621 1716
rect 6563 1711 6621 1712
rect 7069 1712 7078 1716
rect 7118 1712 7127 1716
rect 7069 1711 7127 1712
rect 7575 1712 7584 1716
rect 7624 1712 7633 1716
rect 7575 1711 7633 1712
rect 8081 1712 8090 1716
rect 8130 1712 8139 1716
rect 8081 1711 8139 1712
rect 8587 1712 8596 1716
rect 8636 1712 8645 1716
rect 8587 1711 8645 1712
rect 9093 1712 9102 1716
rect 9142 1712 9151 1716
rect 9093 1711 9151 1712
rect 9599 1712 9608 1716
rect 9648 1712 9657 1716
rect 9599 1711 9657 1712
rect 10005 1712 10014 1716
rect 10054 1712 10063 1752
rect 10167 1716 10177 2288
rect 10209 1716 10219 2288
rect 10269 1716 10279 2288
rect 10311 1802 10321 2288
rect 10311 1753 10364 1802
rect 10311 1752 10377 1753
rect 10311 1716 10328 1752
rect 10005 1711 10063 1712
rect 10319 1712 10328 1716
rect 10368 1712 10377 1752
rect 10487 1716 10497 3388
rect 10529 1716 10539 3388
rect 10589 1716 10599 3388
rect 10631 1802 10641 3388
rect 10631 1753 10684 1802
rect 10631 1752 10697 1753
rect 10631 1716 10648 1752
rect 10319 1711 10377 1712
rect 10639 1712 10648 1716
rect 10688 1712 10697 1752
rect 10639 1711 10697 1712
rect 232 1642 242 1674
rect 318 1642 328 1674
rect 574 1666 584 1674
rect 571 1665 584 1666
rect 616 1666 626 1674
rect 616 1665 629 1666
rect 251 1625 260 1642
rect 300 1625 309 1642
rect 251 1565 309 1625
rect 571 1625 580 1665
rect 620 1625 629 1665
rect 867 1642 877 1674
rect 1149 1642 1159 1674
rect 1373 1642 1383 1674
rect 1655 1642 1665 1674
rect 1879 1642 1889 1674
rect 2161 1642 2171 1674
rect 2385 1642 2395 1674
rect 2667 1642 2677 1674
rect 2891 1642 2901 1674
rect 3173 1642 3183 1674
rect 3397 1642 3407 1674
rect 3679 1642 3689 1674
rect 3903 1642 3913 1674
rect 4185 1642 4195 1674
rect 4436 1666 4446 1674
rect 4433 1665 4446 1666
rect 4478 1666 4488 1674
rect 4756 1666 4766 1674
rect 4478 1665 4491 1666
rect 571 1565 629 1625
rect 984 1625 993 1642
rect 1033 1625 1042 1642
rect 984 1565 1042 1625
rect 1490 1625 1499 1642
rect 1539 1625 1548 1642
rect 1490 1565 1548 1625
rect 1996 1625 2005 1642
rect 2045 1625 2054 1642
rect 1996 1565 2054 1625
rect 2502 1625 2511 1642
rect 2551 1625 2560 1642
rect 2502 1565 2560 1625
rect 3008 1625 3017 1642
rect 3057 1625 3066 1642
rect 3008 1565 3066 1625
rect 3514 1625 3523 1642
rect 3563 1625 3572 1642
rect 3514 1565 3572 1625
rect 4020 1625 4029 1642
rect 4069 1625 4078 1642
rect 4020 1565 4078 1625
rect 4433 1625 4442 1665
rect 4482 1625 4491 1665
rect 4433 1565 4491 1625
rect 4753 1665 4766 1666
rect 4798 1666 4808 1674
rect 5076 1666 5086 1674
rect 4798 1665 4811 1666
rect 4753 1625 4762 1665
rect 4802 1625 4811 1665
rect 4753 1565 4811 1625
rect 5073 1665 5086 1666
rect 5118 1666 5128 1674
rect 5396 1666 5406 1674
rect 5118 1665 5131 1666
rect 5073 1625 5082 1665
rect 5122 1625 5131 1665
rect 5073 1565 5131 1625
rect 5393 1665 5406 1666
rect 5438 1666 5448 1674
rect 5716 1666 5726 1674
rect 5438 1665 5451 1666
rect 5393 1625 5402 1665
rect 5442 1625 5451 1665
rect 5393 1565 5451 1625
rect 5713 1665 5726 1666
rect 5758 1666 5768 1674
rect 5758 1665 5771 1666
rect 5713 1625 5722 1665
rect 5762 1625 5771 1665
rect 6014 1642 6024 1674
rect 6100 1642 6110 1674
rect 6356 1666 6366 1674
rect 6353 1665 6366 1666
rect 6398 1666 6408 1674
rect 6398 1665 6411 1666
rect 5713 1565 5771 1625
rect 6033 1625 6042 1642
rect 6082 1625 6091 1642
rect 6033 1565 6091 1625
rect 6353 1625 6362 1665
rect 6402 1625 6411 1665
rect 6649 1642 6659 1674
rect 6931 1642 6941 1674
rect 7155 1642 7165 1674
rect 7437 1642 7447 1674
rect 7661 1642 7671 1674
rect 7943 1642 7953 1674
rect 8167 1642 8177 1674
rect 8449 1642 8459 1674
rect 8673 1642 8683 1674
rect 8955 1642 8965 1674
rect 9179 1642 9189 1674
rect 9461 1642 9471 1674
rect 9685 1642 9695 1674
rect 9967 1642 9977 1674
rect 10218 1666 10228 1674
rect 10215 1665 10228 1666
rect 10260 1666 10270 1674
rect 10538 1666 10548 1674
rect 10260 1665 10273 1666
rect 6353 1565 6411 1625
rect 6766 1625 6775 1642
rect 6815 1625 6824 1642
rect 6766 1565 6824 1625
rect 7272 1625 7281 1642
rect 7321 1625 7330 1642
rect 7272 1565 7330 1625
rect 7778 1625 7787 1642
rect 7827 1625 7836 1642
rect 7778 1565 7836 1625
rect 8284 1625 8293 1642
rect 8333 1625 8342 1642
rect 8284 1565 8342 1625
rect 8790 1625 8799 1642
rect 8839 1625 8848 1642
rect 8790 1565 8848 1625
rect 9296 1625 9305 1642
rect 9345 1625 9354 1642
rect 9296 1565 9354 1625
rect 9802 1625 9811 1642
rect 9851 1625 9860 1642
rect 9802 1565 9860 1625
rect 10215 1625 10224 1665
rect 10264 1625 10273 1665
rect 10215 1565 10273 1625
rect 10535 1665 10548 1666
rect 10580 1666 10590 1674
rect 10580 1665 10593 1666
rect 10535 1625 10544 1665
rect 10584 1625 10593 1665
rect 10535 1565 10593 1625
rect 251 927 309 987
rect 251 910 260 927
rect 300 910 309 927
rect 571 927 629 987
rect 232 878 242 910
rect 318 878 328 910
rect 571 887 580 927
rect 620 887 629 927
rect 571 886 584 887
rect 574 878 584 886
rect 616 886 629 887
rect 4433 927 4491 987
rect 4433 887 4442 927
rect 4482 887 4491 927
rect 4433 886 4446 887
rect 616 878 626 886
rect 4436 878 4446 886
rect 4478 886 4491 887
rect 4753 927 4811 987
rect 4753 887 4762 927
rect 4802 887 4811 927
rect 4753 886 4766 887
rect 4478 878 4488 886
rect 4756 878 4766 886
rect 4798 886 4811 887
rect 5073 927 5131 987
rect 5073 887 5082 927
rect 5122 887 5131 927
rect 5073 886 5086 887
rect 4798 878 4808 886
rect 5076 878 5086 886
rect 5118 886 5131 887
rect 5393 927 5451 987
rect 5393 887 5402 927
rect 5442 887 5451 927
rect 5393 886 5406 887
rect 5118 878 5128 886
rect 5396 878 5406 886
rect 5438 886 5451 887
rect 5713 927 5771 987
rect 5713 887 5722 927
rect 5762 887 5771 927
rect 6033 927 6091 987
rect 6033 910 6042 927
rect 6082 910 6091 927
rect 6353 927 6411 987
rect 5713 886 5726 887
rect 5438 878 5448 886
rect 5716 878 5726 886
rect 5758 886 5771 887
rect 5758 878 5768 886
rect 6014 878 6024 910
rect 6100 878 6110 910
rect 6353 887 6362 927
rect 6402 887 6411 927
rect 6353 886 6366 887
rect 6356 878 6366 886
rect 6398 886 6411 887
rect 10215 927 10273 987
rect 10215 887 10224 927
rect 10264 887 10273 927
rect 10215 886 10228 887
rect 6398 878 6408 886
rect 10218 878 10228 886
rect 10260 886 10273 887
rect 10535 927 10593 987
rect 10535 887 10544 927
rect 10584 887 10593 927
rect 10535 886 10548 887
rect 10260 878 10270 886
rect 10538 878 10548 886
rect 10580 886 10593 887
rect 10580 878 10590 886
rect 675 840 733 841
rect 675 836 684 840
rect 164 304 174 836
rect 206 304 216 836
rect 344 304 354 836
rect 386 804 533 836
rect 386 304 396 804
rect 523 624 533 804
rect 565 624 575 836
rect 625 624 635 836
rect 667 800 684 836
rect 724 800 733 840
rect 4537 840 4595 841
rect 4537 836 4546 840
rect 667 799 733 800
rect 667 750 720 799
rect 667 624 677 750
rect 4385 624 4395 836
rect 4427 624 4437 836
rect 4487 624 4497 836
rect 4529 800 4546 836
rect 4586 800 4595 840
rect 4857 840 4915 841
rect 4857 836 4866 840
rect 4529 799 4595 800
rect 4529 750 4582 799
rect 4529 624 4539 750
rect 170 100 210 304
rect 4391 100 4431 624
rect 4705 264 4715 836
rect 4747 264 4757 836
rect 4807 264 4817 836
rect 4849 800 4866 836
rect 4906 800 4915 840
rect 5177 840 5235 841
rect 5177 836 5186 840
rect 4849 799 4915 800
rect 4849 750 4902 799
rect 4849 264 4859 750
rect 5025 464 5035 836
rect 5067 464 5077 836
rect 5127 464 5137 836
rect 5169 800 5186 836
rect 5226 800 5235 840
rect 5497 840 5555 841
rect 5497 836 5506 840
rect 5169 799 5235 800
rect 5169 750 5222 799
rect 5169 464 5179 750
rect 5345 464 5355 836
rect 5387 464 5397 836
rect 5447 464 5457 836
rect 5489 800 5506 836
rect 5546 800 5555 840
rect 5817 840 5875 841
rect 5817 836 5826 840
rect 5489 799 5555 800
rect 5489 750 5542 799
rect 5489 464 5499 750
rect 5665 464 5675 836
rect 5707 464 5717 836
rect 5767 464 5777 836
rect 5809 800 5826 836
rect 5866 800 5875 840
rect 6457 840 6515 841
rect 6457 836 6466 840
rect 5809 799 5875 800
rect 5809 750 5862 799
rect 5809 464 5819 750
rect 4711 100 4751 264
rect 5031 100 5071 464
rect 5351 100 5391 464
rect 5671 100 5711 464
rect 5946 304 5956 836
rect 5988 304 5998 836
rect 6126 304 6136 836
rect 6168 804 6315 836
rect 6168 304 6178 804
rect 6305 624 6315 804
rect 6347 624 6357 836
rect 6407 624 6417 836
rect 6449 800 6466 836
rect 6506 800 6515 840
rect 10319 840 10377 841
rect 10319 836 10328 840
rect 6449 799 6515 800
rect 6449 750 6502 799
rect 6449 624 6459 750
rect 10167 624 10177 836
rect 10209 624 10219 836
rect 10269 624 10279 836
rect 10311 800 10328 836
rect 10368 800 10377 840
rect 10639 840 10697 841
rect 10639 836 10648 840
rect 10311 799 10377 800
rect 10311 750 10364 799
rect 10311 624 10321 750
rect 5952 100 5992 304
rect 10173 100 10213 624
rect 10487 264 10497 836
rect 10529 264 10539 836
rect 10589 264 10599 836
rect 10631 800 10648 836
rect 10688 800 10697 840
rect 10631 799 10697 800
rect 10631 750 10684 799
rect 10631 264 10641 750
rect 10493 100 10533 264
rect 0 66 10844 100
rect 0 34 80 66
rect 10764 34 10844 66
rect 0 0 10844 34
<< via1 >>
rect 790 1716 809 1752
rect 809 1716 830 1752
rect 1296 1716 1315 1752
rect 1315 1716 1336 1752
rect 1802 1716 1821 1752
rect 1821 1716 1842 1752
rect 2308 1716 2327 1752
rect 2327 1716 2348 1752
rect 2814 1716 2833 1752
rect 2833 1716 2854 1752
rect 3320 1716 3339 1752
rect 3339 1716 3360 1752
rect 3826 1716 3845 1752
rect 3845 1716 3866 1752
rect 4232 1716 4253 1752
rect 4253 1716 4272 1752
rect 790 1712 830 1716
rect 1296 1712 1336 1716
rect 1802 1712 1842 1716
rect 2308 1712 2348 1716
rect 2814 1712 2854 1716
rect 3320 1712 3360 1716
rect 3826 1712 3866 1716
rect 4232 1712 4272 1716
rect 4546 1712 4586 1752
rect 4866 1712 4906 1752
rect 5186 1712 5226 1752
rect 5506 1712 5546 1752
rect 5826 1712 5866 1752
rect 6572 1716 6591 1752
rect 6591 1716 6612 1752
rect 7078 1716 7097 1752
rect 7097 1716 7118 1752
rect 7584 1716 7603 1752
rect 7603 1716 7624 1752
rect 8090 1716 8109 1752
rect 8109 1716 8130 1752
rect 8596 1716 8615 1752
rect 8615 1716 8636 1752
rect 9102 1716 9121 1752
rect 9121 1716 9142 1752
rect 9608 1716 9627 1752
rect 9627 1716 9648 1752
rect 10014 1716 10035 1752
rect 10035 1716 10054 1752
rect 6572 1712 6612 1716
rect 7078 1712 7118 1716
rect 7584 1712 7624 1716
rect 8090 1712 8130 1716
rect 8596 1712 8636 1716
rect 9102 1712 9142 1716
rect 9608 1712 9648 1716
rect 10014 1712 10054 1716
rect 10328 1712 10368 1752
rect 10648 1712 10688 1752
rect 260 1642 300 1665
rect 260 1625 300 1642
rect 580 1642 584 1665
rect 584 1642 616 1665
rect 616 1642 620 1665
rect 580 1625 620 1642
rect 993 1642 1033 1665
rect 1499 1642 1539 1665
rect 2005 1642 2045 1665
rect 2511 1642 2551 1665
rect 3017 1642 3057 1665
rect 3523 1642 3563 1665
rect 4029 1642 4069 1665
rect 993 1625 1033 1642
rect 1499 1625 1539 1642
rect 2005 1625 2045 1642
rect 2511 1625 2551 1642
rect 3017 1625 3057 1642
rect 3523 1625 3563 1642
rect 4029 1625 4069 1642
rect 4442 1642 4446 1665
rect 4446 1642 4478 1665
rect 4478 1642 4482 1665
rect 4442 1625 4482 1642
rect 4762 1642 4766 1665
rect 4766 1642 4798 1665
rect 4798 1642 4802 1665
rect 4762 1625 4802 1642
rect 5082 1642 5086 1665
rect 5086 1642 5118 1665
rect 5118 1642 5122 1665
rect 5082 1625 5122 1642
rect 5402 1642 5406 1665
rect 5406 1642 5438 1665
rect 5438 1642 5442 1665
rect 5402 1625 5442 1642
rect 5722 1642 5726 1665
rect 5726 1642 5758 1665
rect 5758 1642 5762 1665
rect 5722 1625 5762 1642
rect 6042 1642 6082 1665
rect 6042 1625 6082 1642
rect 6362 1642 6366 1665
rect 6366 1642 6398 1665
rect 6398 1642 6402 1665
rect 6362 1625 6402 1642
rect 6775 1642 6815 1665
rect 7281 1642 7321 1665
rect 7787 1642 7827 1665
rect 8293 1642 8333 1665
rect 8799 1642 8839 1665
rect 9305 1642 9345 1665
rect 9811 1642 9851 1665
rect 6775 1625 6815 1642
rect 7281 1625 7321 1642
rect 7787 1625 7827 1642
rect 8293 1625 8333 1642
rect 8799 1625 8839 1642
rect 9305 1625 9345 1642
rect 9811 1625 9851 1642
rect 10224 1642 10228 1665
rect 10228 1642 10260 1665
rect 10260 1642 10264 1665
rect 10224 1625 10264 1642
rect 10544 1642 10548 1665
rect 10548 1642 10580 1665
rect 10580 1642 10584 1665
rect 10544 1625 10584 1642
rect 260 910 300 927
rect 260 887 300 910
rect 580 910 620 927
rect 580 887 584 910
rect 584 887 616 910
rect 616 887 620 910
rect 4442 910 4482 927
rect 4442 887 4446 910
rect 4446 887 4478 910
rect 4478 887 4482 910
rect 4762 910 4802 927
rect 4762 887 4766 910
rect 4766 887 4798 910
rect 4798 887 4802 910
rect 5082 910 5122 927
rect 5082 887 5086 910
rect 5086 887 5118 910
rect 5118 887 5122 910
rect 5402 910 5442 927
rect 5402 887 5406 910
rect 5406 887 5438 910
rect 5438 887 5442 910
rect 5722 910 5762 927
rect 5722 887 5726 910
rect 5726 887 5758 910
rect 5758 887 5762 910
rect 6042 910 6082 927
rect 6042 887 6082 910
rect 6362 910 6402 927
rect 6362 887 6366 910
rect 6366 887 6398 910
rect 6398 887 6402 910
rect 10224 910 10264 927
rect 10224 887 10228 910
rect 10228 887 10260 910
rect 10260 887 10264 910
rect 10544 910 10584 927
rect 10544 887 10548 910
rect 10548 887 10580 910
rect 10580 887 10584 910
rect 684 800 724 840
rect 4546 800 4586 840
rect 4866 800 4906 840
rect 5186 800 5226 840
rect 5506 800 5546 840
rect 5826 800 5866 840
rect 6466 800 6506 840
rect 10328 800 10368 840
rect 10648 800 10688 840
<< metal2 >>
rect 781 1752 839 1761
rect 781 1712 790 1752
rect 830 1712 839 1752
rect 251 1665 309 1712
rect 251 1592 260 1665
rect 300 1592 309 1665
rect 251 1583 309 1592
rect 571 1665 629 1674
rect 571 1625 580 1665
rect 620 1625 629 1665
rect 571 1128 629 1625
rect 571 1088 580 1128
rect 620 1088 629 1128
rect 251 960 309 969
rect 251 887 260 960
rect 300 887 309 960
rect 251 840 309 887
rect 571 927 629 1088
rect 571 887 580 927
rect 620 887 629 927
rect 571 878 629 887
rect 675 1212 733 1221
rect 675 1172 684 1212
rect 724 1172 733 1212
rect 675 840 733 1172
rect 781 1212 839 1712
rect 1287 1752 1345 1761
rect 1287 1712 1296 1752
rect 1336 1712 1345 1752
rect 984 1665 1042 1674
rect 984 1625 993 1665
rect 1033 1625 1042 1665
rect 984 1380 1042 1625
rect 984 1340 993 1380
rect 1033 1340 1042 1380
rect 984 1331 1042 1340
rect 781 1172 790 1212
rect 830 1172 839 1212
rect 781 1163 839 1172
rect 1287 1212 1345 1712
rect 1793 1752 1851 1761
rect 1793 1712 1802 1752
rect 1842 1712 1851 1752
rect 1490 1665 1548 1674
rect 1490 1625 1499 1665
rect 1539 1625 1548 1665
rect 1490 1464 1548 1625
rect 1490 1424 1499 1464
rect 1539 1424 1548 1464
rect 1490 1415 1548 1424
rect 1287 1172 1296 1212
rect 1336 1172 1345 1212
rect 1287 1163 1345 1172
rect 1793 1212 1851 1712
rect 2299 1752 2357 1761
rect 2299 1712 2308 1752
rect 2348 1712 2357 1752
rect 1996 1665 2054 1674
rect 1996 1625 2005 1665
rect 2045 1625 2054 1665
rect 1996 1464 2054 1625
rect 1996 1424 2005 1464
rect 2045 1424 2054 1464
rect 1996 1415 2054 1424
rect 1793 1172 1802 1212
rect 1842 1172 1851 1212
rect 1793 1163 1851 1172
rect 2299 1212 2357 1712
rect 2805 1752 2863 1761
rect 2805 1712 2814 1752
rect 2854 1712 2863 1752
rect 2502 1665 2560 1674
rect 2502 1625 2511 1665
rect 2551 1625 2560 1665
rect 2502 1548 2560 1625
rect 2502 1508 2511 1548
rect 2551 1508 2560 1548
rect 2502 1499 2560 1508
rect 2299 1172 2308 1212
rect 2348 1172 2357 1212
rect 2299 1163 2357 1172
rect 2805 1212 2863 1712
rect 3311 1752 3369 1761
rect 3311 1712 3320 1752
rect 3360 1712 3369 1752
rect 3008 1665 3066 1674
rect 3008 1625 3017 1665
rect 3057 1625 3066 1665
rect 3008 1548 3066 1625
rect 3008 1508 3017 1548
rect 3057 1508 3066 1548
rect 3008 1499 3066 1508
rect 2805 1172 2814 1212
rect 2854 1172 2863 1212
rect 2805 1163 2863 1172
rect 3311 1212 3369 1712
rect 3817 1752 3875 1761
rect 3817 1712 3826 1752
rect 3866 1712 3875 1752
rect 3514 1665 3572 1674
rect 3514 1625 3523 1665
rect 3563 1625 3572 1665
rect 3514 1548 3572 1625
rect 3514 1508 3523 1548
rect 3563 1508 3572 1548
rect 3514 1499 3572 1508
rect 3311 1172 3320 1212
rect 3360 1172 3369 1212
rect 3311 1163 3369 1172
rect 3817 1212 3875 1712
rect 4223 1752 4281 1761
rect 4223 1712 4232 1752
rect 4272 1712 4281 1752
rect 4020 1665 4078 1674
rect 4020 1625 4029 1665
rect 4069 1625 4078 1665
rect 4020 1548 4078 1625
rect 4020 1508 4029 1548
rect 4069 1508 4078 1548
rect 4020 1499 4078 1508
rect 3817 1172 3826 1212
rect 3866 1172 3875 1212
rect 3817 1163 3875 1172
rect 4223 1212 4281 1712
rect 4537 1752 4595 1761
rect 4537 1712 4546 1752
rect 4586 1712 4595 1752
rect 4223 1172 4232 1212
rect 4272 1172 4281 1212
rect 4223 1163 4281 1172
rect 4433 1665 4491 1674
rect 4433 1625 4442 1665
rect 4482 1625 4491 1665
rect 4433 1212 4491 1625
rect 4433 1172 4442 1212
rect 4482 1172 4491 1212
rect 4433 927 4491 1172
rect 4433 887 4442 927
rect 4482 887 4491 927
rect 4433 878 4491 887
rect 4537 1296 4595 1712
rect 4857 1752 4915 1761
rect 4857 1712 4866 1752
rect 4906 1712 4915 1752
rect 4537 1256 4546 1296
rect 4586 1256 4595 1296
rect 675 800 684 840
rect 724 800 733 840
rect 675 791 733 800
rect 4537 840 4595 1256
rect 4753 1665 4811 1674
rect 4753 1625 4762 1665
rect 4802 1625 4811 1665
rect 4753 1296 4811 1625
rect 4753 1256 4762 1296
rect 4802 1256 4811 1296
rect 4753 927 4811 1256
rect 4753 887 4762 927
rect 4802 887 4811 927
rect 4753 878 4811 887
rect 4857 1212 4915 1712
rect 5177 1752 5235 1761
rect 5177 1712 5186 1752
rect 5226 1712 5235 1752
rect 4857 1172 4866 1212
rect 4906 1172 4915 1212
rect 4537 800 4546 840
rect 4586 800 4595 840
rect 4537 791 4595 800
rect 4857 840 4915 1172
rect 5073 1665 5131 1674
rect 5073 1625 5082 1665
rect 5122 1625 5131 1665
rect 5073 1044 5131 1625
rect 5073 1004 5082 1044
rect 5122 1004 5131 1044
rect 5073 927 5131 1004
rect 5073 887 5082 927
rect 5122 887 5131 927
rect 5073 878 5131 887
rect 5177 1380 5235 1712
rect 5497 1752 5555 1761
rect 5497 1712 5506 1752
rect 5546 1712 5555 1752
rect 5177 1340 5186 1380
rect 5226 1340 5235 1380
rect 4857 800 4866 840
rect 4906 800 4915 840
rect 4857 791 4915 800
rect 5177 840 5235 1340
rect 5393 1665 5451 1674
rect 5393 1625 5402 1665
rect 5442 1625 5451 1665
rect 5393 1044 5451 1625
rect 5393 1004 5402 1044
rect 5442 1004 5451 1044
rect 5393 927 5451 1004
rect 5393 887 5402 927
rect 5442 887 5451 927
rect 5393 878 5451 887
rect 5497 1464 5555 1712
rect 5817 1752 5875 1761
rect 5817 1712 5826 1752
rect 5866 1712 5875 1752
rect 6563 1752 6621 1761
rect 6563 1712 6572 1752
rect 6612 1712 6621 1752
rect 5497 1424 5506 1464
rect 5546 1424 5555 1464
rect 5177 800 5186 840
rect 5226 800 5235 840
rect 5177 791 5235 800
rect 5497 840 5555 1424
rect 5713 1665 5771 1674
rect 5713 1625 5722 1665
rect 5762 1625 5771 1665
rect 5713 1044 5771 1625
rect 5713 1004 5722 1044
rect 5762 1004 5771 1044
rect 5713 927 5771 1004
rect 5713 887 5722 927
rect 5762 887 5771 927
rect 5713 878 5771 887
rect 5817 1548 5875 1712
rect 6033 1665 6091 1712
rect 6033 1592 6042 1665
rect 6082 1592 6091 1665
rect 6033 1583 6091 1592
rect 6353 1665 6411 1674
rect 6353 1625 6362 1665
rect 6402 1625 6411 1665
rect 5817 1508 5826 1548
rect 5866 1508 5875 1548
rect 5497 800 5506 840
rect 5546 800 5555 840
rect 5497 791 5555 800
rect 5817 840 5875 1508
rect 6353 1212 6411 1625
rect 6353 1172 6362 1212
rect 6402 1172 6411 1212
rect 6033 960 6091 969
rect 6033 887 6042 960
rect 6082 887 6091 960
rect 6033 840 6091 887
rect 6353 927 6411 1172
rect 6353 887 6362 927
rect 6402 887 6411 927
rect 6353 878 6411 887
rect 6457 1212 6515 1221
rect 6457 1172 6466 1212
rect 6506 1172 6515 1212
rect 6457 840 6515 1172
rect 6563 1212 6621 1712
rect 7069 1752 7127 1761
rect 7069 1712 7078 1752
rect 7118 1712 7127 1752
rect 6766 1665 6824 1674
rect 6766 1625 6775 1665
rect 6815 1625 6824 1665
rect 6766 1380 6824 1625
rect 6766 1340 6775 1380
rect 6815 1340 6824 1380
rect 6766 1331 6824 1340
rect 6563 1172 6572 1212
rect 6612 1172 6621 1212
rect 6563 1163 6621 1172
rect 7069 1212 7127 1712
rect 7575 1752 7633 1761
rect 7575 1712 7584 1752
rect 7624 1712 7633 1752
rect 7272 1665 7330 1674
rect 7272 1625 7281 1665
rect 7321 1625 7330 1665
rect 7272 1464 7330 1625
rect 7272 1424 7281 1464
rect 7321 1424 7330 1464
rect 7272 1415 7330 1424
rect 7069 1172 7078 1212
rect 7118 1172 7127 1212
rect 7069 1163 7127 1172
rect 7575 1212 7633 1712
rect 8081 1752 8139 1761
rect 8081 1712 8090 1752
rect 8130 1712 8139 1752
rect 7778 1665 7836 1674
rect 7778 1625 7787 1665
rect 7827 1625 7836 1665
rect 7778 1464 7836 1625
rect 7778 1424 7787 1464
rect 7827 1424 7836 1464
rect 7778 1415 7836 1424
rect 7575 1172 7584 1212
rect 7624 1172 7633 1212
rect 7575 1163 7633 1172
rect 8081 1212 8139 1712
rect 8587 1752 8645 1761
rect 8587 1712 8596 1752
rect 8636 1712 8645 1752
rect 8284 1665 8342 1674
rect 8284 1625 8293 1665
rect 8333 1625 8342 1665
rect 8284 1548 8342 1625
rect 8284 1508 8293 1548
rect 8333 1508 8342 1548
rect 8284 1499 8342 1508
rect 8081 1172 8090 1212
rect 8130 1172 8139 1212
rect 8081 1163 8139 1172
rect 8587 1212 8645 1712
rect 9093 1752 9151 1761
rect 9093 1712 9102 1752
rect 9142 1712 9151 1752
rect 8790 1665 8848 1674
rect 8790 1625 8799 1665
rect 8839 1625 8848 1665
rect 8790 1548 8848 1625
rect 8790 1508 8799 1548
rect 8839 1508 8848 1548
rect 8790 1499 8848 1508
rect 8587 1172 8596 1212
rect 8636 1172 8645 1212
rect 8587 1163 8645 1172
rect 9093 1212 9151 1712
rect 9599 1752 9657 1761
rect 9599 1712 9608 1752
rect 9648 1712 9657 1752
rect 9296 1665 9354 1674
rect 9296 1625 9305 1665
rect 9345 1625 9354 1665
rect 9296 1548 9354 1625
rect 9296 1508 9305 1548
rect 9345 1508 9354 1548
rect 9296 1499 9354 1508
rect 9093 1172 9102 1212
rect 9142 1172 9151 1212
rect 9093 1163 9151 1172
rect 9599 1212 9657 1712
rect 10005 1752 10063 1761
rect 10005 1712 10014 1752
rect 10054 1712 10063 1752
rect 9802 1665 9860 1674
rect 9802 1625 9811 1665
rect 9851 1625 9860 1665
rect 9802 1548 9860 1625
rect 9802 1508 9811 1548
rect 9851 1508 9860 1548
rect 9802 1499 9860 1508
rect 9599 1172 9608 1212
rect 9648 1172 9657 1212
rect 9599 1163 9657 1172
rect 10005 1212 10063 1712
rect 10319 1752 10377 1761
rect 10319 1712 10328 1752
rect 10368 1712 10377 1752
rect 10005 1172 10014 1212
rect 10054 1172 10063 1212
rect 10005 1163 10063 1172
rect 10215 1665 10273 1674
rect 10215 1625 10224 1665
rect 10264 1625 10273 1665
rect 10215 1212 10273 1625
rect 10215 1172 10224 1212
rect 10264 1172 10273 1212
rect 10215 927 10273 1172
rect 10215 887 10224 927
rect 10264 887 10273 927
rect 10215 878 10273 887
rect 10319 1296 10377 1712
rect 10639 1752 10697 1761
rect 10639 1712 10648 1752
rect 10688 1712 10697 1752
rect 10319 1256 10328 1296
rect 10368 1256 10377 1296
rect 5817 800 5826 840
rect 5866 800 5875 840
rect 5817 791 5875 800
rect 6457 800 6466 840
rect 6506 800 6515 840
rect 6457 791 6515 800
rect 10319 840 10377 1256
rect 10535 1665 10593 1674
rect 10535 1625 10544 1665
rect 10584 1625 10593 1665
rect 10535 1296 10593 1625
rect 10535 1256 10544 1296
rect 10584 1256 10593 1296
rect 10535 927 10593 1256
rect 10535 887 10544 927
rect 10584 887 10593 927
rect 10535 878 10593 887
rect 10639 1128 10697 1712
rect 10639 1088 10648 1128
rect 10688 1088 10697 1128
rect 10319 800 10328 840
rect 10368 800 10377 840
rect 10319 791 10377 800
rect 10639 840 10697 1088
rect 10639 800 10648 840
rect 10688 800 10697 840
rect 10639 791 10697 800
<< via2 >>
rect 260 1625 300 1632
rect 260 1592 300 1625
rect 580 1088 620 1128
rect 260 927 300 960
rect 260 920 300 927
rect 684 1172 724 1212
rect 993 1340 1033 1380
rect 790 1172 830 1212
rect 1499 1424 1539 1464
rect 1296 1172 1336 1212
rect 2005 1424 2045 1464
rect 1802 1172 1842 1212
rect 2511 1508 2551 1548
rect 2308 1172 2348 1212
rect 3017 1508 3057 1548
rect 2814 1172 2854 1212
rect 3523 1508 3563 1548
rect 3320 1172 3360 1212
rect 4029 1508 4069 1548
rect 3826 1172 3866 1212
rect 4232 1172 4272 1212
rect 4442 1172 4482 1212
rect 4546 1256 4586 1296
rect 4762 1256 4802 1296
rect 4866 1172 4906 1212
rect 5082 1004 5122 1044
rect 5186 1340 5226 1380
rect 5402 1004 5442 1044
rect 5506 1424 5546 1464
rect 5722 1004 5762 1044
rect 6042 1625 6082 1632
rect 6042 1592 6082 1625
rect 5826 1508 5866 1548
rect 6362 1172 6402 1212
rect 6042 927 6082 960
rect 6042 920 6082 927
rect 6466 1172 6506 1212
rect 6775 1340 6815 1380
rect 6572 1172 6612 1212
rect 7281 1424 7321 1464
rect 7078 1172 7118 1212
rect 7787 1424 7827 1464
rect 7584 1172 7624 1212
rect 8293 1508 8333 1548
rect 8090 1172 8130 1212
rect 8799 1508 8839 1548
rect 8596 1172 8636 1212
rect 9305 1508 9345 1548
rect 9102 1172 9142 1212
rect 9811 1508 9851 1548
rect 9608 1172 9648 1212
rect 10014 1172 10054 1212
rect 10224 1172 10264 1212
rect 10328 1256 10368 1296
rect 10544 1256 10584 1296
rect 10648 1088 10688 1128
<< metal3 >>
rect 0 1592 260 1632
rect 300 1592 6042 1632
rect 6082 1592 6091 1632
rect 2502 1508 2511 1548
rect 2551 1508 3017 1548
rect 3057 1508 3523 1548
rect 3563 1508 4029 1548
rect 4069 1508 5826 1548
rect 5866 1508 8293 1548
rect 8333 1508 8799 1548
rect 8839 1508 9305 1548
rect 9345 1508 9811 1548
rect 9851 1508 9860 1548
rect 1490 1424 1499 1464
rect 1539 1424 2005 1464
rect 2045 1424 5506 1464
rect 5546 1424 7281 1464
rect 7321 1424 7787 1464
rect 7827 1424 7836 1464
rect 984 1340 993 1380
rect 1033 1340 5186 1380
rect 5226 1340 6775 1380
rect 6815 1340 6824 1380
rect 4537 1256 4546 1296
rect 4586 1256 4762 1296
rect 4802 1256 4811 1296
rect 10319 1256 10328 1296
rect 10368 1256 10544 1296
rect 10584 1256 10593 1296
rect 675 1172 684 1212
rect 724 1172 790 1212
rect 830 1172 1296 1212
rect 1336 1172 1802 1212
rect 1842 1172 2308 1212
rect 2348 1172 2814 1212
rect 2854 1172 3320 1212
rect 3360 1172 3826 1212
rect 3866 1172 4232 1212
rect 4272 1172 4442 1212
rect 4482 1172 4491 1212
rect 4857 1172 4866 1212
rect 4906 1172 6362 1212
rect 6402 1172 6411 1212
rect 6457 1172 6466 1212
rect 6506 1172 6572 1212
rect 6612 1172 7078 1212
rect 7118 1172 7584 1212
rect 7624 1172 8090 1212
rect 8130 1172 8596 1212
rect 8636 1172 9102 1212
rect 9142 1172 9608 1212
rect 9648 1172 10014 1212
rect 10054 1172 10224 1212
rect 10264 1172 10273 1212
rect 0 1088 580 1128
rect 620 1088 629 1128
rect 10639 1088 10648 1128
rect 10688 1088 10844 1128
rect 5073 1004 5082 1044
rect 5122 1004 5223 1044
rect 5393 1004 5402 1044
rect 5442 1004 5543 1044
rect 5713 1004 5722 1044
rect 5762 1004 5863 1044
rect 0 920 260 960
rect 300 920 6042 960
rect 6082 920 6091 960
<< labels >>
rlabel metal3 0 1088 60 1128 0 in
port 1 nsew
rlabel metal3 10784 1088 10844 1128 0 out
port 2 nsew
rlabel metal3 0 920 60 960 0 vcn
port 3 nsew
rlabel metal3 0 1592 60 1632 0 vcp
port 4 nsew
rlabel metal3 5073 1004 5133 1044 0 b0
port 5 nsew
rlabel metal3 5393 1004 5453 1044 0 b1
port 6 nsew
rlabel metal3 5713 1004 5773 1044 0 b2
port 7 nsew
rlabel metal1 0 3552 100 3652 0 vdd
port 8 nsew
rlabel metal1 0 0 100 100 0 vss
port 9 nsew
<< end >>
