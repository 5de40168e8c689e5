magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797893631
<< nwell >>
rect 0 594 606 1794
<< nmos >>
rect 223 250 383 450
<< pmos >>
rect 253 714 353 1514
<< ndiff >>
rect 155 436 223 450
rect 155 264 169 436
rect 201 264 223 436
rect 155 250 223 264
rect 383 436 451 450
rect 383 264 405 436
rect 437 264 451 436
rect 383 250 451 264
<< pdiff >>
rect 185 1500 253 1514
rect 185 728 199 1500
rect 231 728 253 1500
rect 185 714 253 728
rect 353 1500 421 1514
rect 353 728 375 1500
rect 407 728 421 1500
rect 353 714 421 728
<< ndiffc >>
rect 169 264 201 436
rect 405 264 437 436
<< pdiffc >>
rect 199 728 231 1500
rect 375 728 407 1500
<< psubdiff >>
rect 66 66 540 80
rect 66 34 80 66
rect 526 34 540 66
rect 66 20 540 34
<< nsubdiff >>
rect 66 1730 540 1744
rect 66 1698 80 1730
rect 526 1698 540 1730
rect 66 1684 540 1698
<< psubdiffcont >>
rect 80 34 526 66
<< nsubdiffcont >>
rect 80 1698 526 1730
<< poly >>
rect 253 1514 353 1550
rect 253 686 353 714
rect 253 654 267 686
rect 339 654 353 686
rect 253 640 353 654
rect 223 510 383 524
rect 223 478 237 510
rect 369 478 383 510
rect 223 450 383 478
rect 223 214 383 250
<< polycont >>
rect 267 654 339 686
rect 237 478 369 510
<< metal1 >>
rect 0 1730 606 1764
rect 0 1698 80 1730
rect 526 1698 606 1730
rect 0 1664 606 1698
rect 195 1500 235 1664
rect 189 728 199 1500
rect 231 728 241 1500
rect 365 728 375 1500
rect 407 814 417 1500
rect 407 765 452 814
rect 407 764 465 765
rect 407 724 416 764
rect 456 724 465 764
rect 407 723 465 724
rect 257 654 267 686
rect 339 654 349 686
rect 274 637 283 654
rect 323 637 332 654
rect 274 527 332 637
rect 274 510 283 527
rect 323 510 332 527
rect 227 478 237 510
rect 369 478 379 510
rect 407 440 465 441
rect 407 436 416 440
rect 159 264 169 436
rect 201 264 211 436
rect 395 264 405 436
rect 456 400 465 440
rect 437 399 465 400
rect 437 350 452 399
rect 437 264 447 350
rect 165 100 205 264
rect 0 66 606 100
rect 0 34 80 66
rect 526 34 606 66
rect 0 0 606 34
<< via1 >>
rect 416 724 456 764
rect 283 654 323 677
rect 283 637 323 654
rect 283 510 323 527
rect 283 487 323 510
rect 416 436 456 440
rect 416 400 437 436
rect 437 400 456 436
<< metal2 >>
rect 407 764 465 773
rect 407 724 416 764
rect 456 724 465 764
rect 274 677 332 686
rect 274 637 283 677
rect 323 637 332 677
rect 274 560 332 637
rect 274 487 283 560
rect 323 487 332 560
rect 274 478 332 487
rect 407 440 465 724
rect 407 400 416 440
rect 456 400 465 440
rect 407 391 465 400
<< via2 >>
rect 283 527 323 560
rect 283 520 323 527
<< metal3 >>
rect 0 520 283 560
rect 323 520 332 560
<< labels >>
rlabel metal3 0 520 60 560 0 in
port 1 nsew
rlabel metal1 0 1664 100 1764 0 vdd
port 2 nsew
rlabel metal1 0 0 100 100 0 vss
port 3 nsew
<< end >>
