magic
tech sky130A
timestamp 0
<< psubdiff >>
rect -129 1071 579 1077
rect -129 1054 -94 1071
rect 544 1054 579 1071
rect -129 1048 579 1054
rect -129 1028 -100 1048
rect -129 -428 -123 1028
rect -106 -428 -100 1028
rect 550 1028 579 1048
rect -129 -448 -100 -428
rect 550 -428 556 1028
rect 573 -428 579 1028
rect 550 -448 579 -428
rect -129 -454 579 -448
rect -129 -471 -94 -454
rect 544 -471 579 -454
rect -129 -477 579 -471
<< psubdiffcont >>
rect -94 1054 544 1071
rect -123 -428 -106 1028
rect 556 -428 573 1028
rect -94 -471 544 -454
<< xpolycontact >>
rect 83 848 118 948
rect 83 648 118 748
rect 166 848 201 948
rect 166 648 201 748
rect 249 848 284 948
rect 249 648 284 748
rect 332 848 367 948
rect 332 648 367 748
rect 0 500 35 600
rect 0 0 35 100
rect 83 500 118 600
rect 83 0 118 100
rect 166 500 201 600
rect 166 0 201 100
rect 249 500 284 600
rect 249 0 284 100
rect 332 500 367 600
rect 332 0 367 100
rect 415 500 450 600
rect 415 0 450 100
rect 83 -148 118 -48
rect 83 -348 118 -248
rect 166 -148 201 -48
rect 166 -348 201 -248
rect 249 -148 284 -48
rect 249 -348 284 -248
rect 332 -148 367 -48
rect 332 -348 367 -248
<< ppolyres >>
rect 83 748 118 848
rect 166 748 201 848
rect 249 748 284 848
rect 332 748 367 848
rect 0 100 35 500
rect 83 100 118 500
rect 166 100 201 500
rect 249 100 284 500
rect 332 100 367 500
rect 415 100 450 500
rect 83 -248 118 -148
rect 166 -248 201 -148
rect 249 -248 284 -148
rect 332 -248 367 -148
<< locali >>
rect -123 1054 -94 1071
rect 544 1054 573 1071
rect -123 1028 -106 1054
rect -123 -454 -106 -428
rect 0 600 35 1054
rect 83 948 118 1054
rect 83 748 118 848
rect 166 948 201 1054
rect 166 748 201 848
rect 249 948 284 1054
rect 249 748 284 848
rect 332 948 367 1054
rect 332 748 367 848
rect 415 600 450 1054
rect 0 100 35 500
rect 415 100 450 500
rect 0 -454 35 0
rect 83 -248 118 -148
rect 83 -454 118 -348
rect 166 -248 201 -148
rect 166 -454 201 -348
rect 249 -248 284 -148
rect 249 -454 284 -348
rect 332 -248 367 -148
rect 332 -454 367 -348
rect 415 -454 450 0
rect 556 1028 573 1054
rect 556 -454 573 -428
rect -123 -471 -94 -454
rect 544 -471 573 -454
<< viali >>
rect -94 1054 544 1071
rect -123 -428 -106 1028
rect 92 524 109 541
rect 175 574 192 591
rect 258 574 275 591
rect 341 524 358 541
rect 92 44 109 61
rect 175 44 192 61
rect 258 44 275 61
rect 341 44 358 61
rect 556 -428 573 1028
rect -94 -471 544 -454
<< metal1 >>
rect -129 1071 579 1077
rect -129 1054 -94 1071
rect 544 1054 579 1071
rect -129 1048 579 1054
rect -129 1028 -100 1048
rect -129 -428 -123 1028
rect -106 -428 -100 1028
rect 550 1028 579 1048
rect 169 591 281 597
rect 169 574 175 591
rect 192 574 258 591
rect 275 574 281 591
rect 169 568 281 574
rect 86 541 364 547
rect 86 524 92 541
rect 109 524 341 541
rect 358 524 364 541
rect 86 518 364 524
rect 86 61 364 67
rect 86 44 92 61
rect 109 44 175 61
rect 192 44 258 61
rect 275 44 341 61
rect 358 44 364 61
rect 86 38 364 44
rect -129 -448 -100 -428
rect 550 -428 556 1028
rect 573 -428 579 1028
rect 550 -448 579 -428
rect -129 -454 579 -448
rect -129 -471 -94 -454
rect 544 -471 579 -454
rect -129 -477 579 -471
<< labels >>
rlabel metal1 86 518 364 547 0 inp
port 1 nsew
rlabel metal1 169 568 281 597 0 inn
port 2 nsew
rlabel metal1 86 38 364 67 0 sg
port 3 nsew
rlabel metal1 -129 -477 579 -448 0 vss
port 4 nsew
<< end >>
