* lovage array
* Wire loads are lumped capacitors taken from the cell pitch (4.4 um across the
* bitlines, 4.1 um along them). Column wires run 65.6 um in met2 in the
* order bl, cs, vc, blb, and word lines 70.4 um in met1. Every wire has
* 0.05 fF/um to the layers below and 0.075 fF/um to each neighbour at minimum
* spacing. Neighbours that hold still during an access (the next column's bitline,
* vc beside cs, the rails beside wlb) are folded into the grounded part, and the
* cs to bl and vc to blb couplings are kept because cs and vc switch.
.subckt lovage_array
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2
+ blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wlb0 wlb1 wlb2
+ wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 cs0 cs1 cs2 cs3
+ cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
+ vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 vdd vss

* row 0
xr0c0 bl0 blb0 wlb0 cs0 vc0 vdd vss lovage_bitcell
xr0c1 bl1 blb1 wlb0 cs1 vc1 vdd vss lovage_bitcell
xr0c2 bl2 blb2 wlb0 cs2 vc2 vdd vss lovage_bitcell
xr0c3 bl3 blb3 wlb0 cs3 vc3 vdd vss lovage_bitcell
xr0c4 bl4 blb4 wlb0 cs4 vc4 vdd vss lovage_bitcell
xr0c5 bl5 blb5 wlb0 cs5 vc5 vdd vss lovage_bitcell
xr0c6 bl6 blb6 wlb0 cs6 vc6 vdd vss lovage_bitcell
xr0c7 bl7 blb7 wlb0 cs7 vc7 vdd vss lovage_bitcell
xr0c8 bl8 blb8 wlb0 cs8 vc8 vdd vss lovage_bitcell
xr0c9 bl9 blb9 wlb0 cs9 vc9 vdd vss lovage_bitcell
xr0c10 bl10 blb10 wlb0 cs10 vc10 vdd vss lovage_bitcell
xr0c11 bl11 blb11 wlb0 cs11 vc11 vdd vss lovage_bitcell
xr0c12 bl12 blb12 wlb0 cs12 vc12 vdd vss lovage_bitcell
xr0c13 bl13 blb13 wlb0 cs13 vc13 vdd vss lovage_bitcell
xr0c14 bl14 blb14 wlb0 cs14 vc14 vdd vss lovage_bitcell
xr0c15 bl15 blb15 wlb0 cs15 vc15 vdd vss lovage_bitcell

* row 1
xr1c0 bl0 blb0 wlb1 cs0 vc0 vdd vss lovage_bitcell
xr1c1 bl1 blb1 wlb1 cs1 vc1 vdd vss lovage_bitcell
xr1c2 bl2 blb2 wlb1 cs2 vc2 vdd vss lovage_bitcell
xr1c3 bl3 blb3 wlb1 cs3 vc3 vdd vss lovage_bitcell
xr1c4 bl4 blb4 wlb1 cs4 vc4 vdd vss lovage_bitcell
xr1c5 bl5 blb5 wlb1 cs5 vc5 vdd vss lovage_bitcell
xr1c6 bl6 blb6 wlb1 cs6 vc6 vdd vss lovage_bitcell
xr1c7 bl7 blb7 wlb1 cs7 vc7 vdd vss lovage_bitcell
xr1c8 bl8 blb8 wlb1 cs8 vc8 vdd vss lovage_bitcell
xr1c9 bl9 blb9 wlb1 cs9 vc9 vdd vss lovage_bitcell
xr1c10 bl10 blb10 wlb1 cs10 vc10 vdd vss lovage_bitcell
xr1c11 bl11 blb11 wlb1 cs11 vc11 vdd vss lovage_bitcell
xr1c12 bl12 blb12 wlb1 cs12 vc12 vdd vss lovage_bitcell
xr1c13 bl13 blb13 wlb1 cs13 vc13 vdd vss lovage_bitcell
xr1c14 bl14 blb14 wlb1 cs14 vc14 vdd vss lovage_bitcell
xr1c15 bl15 blb15 wlb1 cs15 vc15 vdd vss lovage_bitcell

* row 2
xr2c0 bl0 blb0 wlb2 cs0 vc0 vdd vss lovage_bitcell
xr2c1 bl1 blb1 wlb2 cs1 vc1 vdd vss lovage_bitcell
xr2c2 bl2 blb2 wlb2 cs2 vc2 vdd vss lovage_bitcell
xr2c3 bl3 blb3 wlb2 cs3 vc3 vdd vss lovage_bitcell
xr2c4 bl4 blb4 wlb2 cs4 vc4 vdd vss lovage_bitcell
xr2c5 bl5 blb5 wlb2 cs5 vc5 vdd vss lovage_bitcell
xr2c6 bl6 blb6 wlb2 cs6 vc6 vdd vss lovage_bitcell
xr2c7 bl7 blb7 wlb2 cs7 vc7 vdd vss lovage_bitcell
xr2c8 bl8 blb8 wlb2 cs8 vc8 vdd vss lovage_bitcell
xr2c9 bl9 blb9 wlb2 cs9 vc9 vdd vss lovage_bitcell
xr2c10 bl10 blb10 wlb2 cs10 vc10 vdd vss lovage_bitcell
xr2c11 bl11 blb11 wlb2 cs11 vc11 vdd vss lovage_bitcell
xr2c12 bl12 blb12 wlb2 cs12 vc12 vdd vss lovage_bitcell
xr2c13 bl13 blb13 wlb2 cs13 vc13 vdd vss lovage_bitcell
xr2c14 bl14 blb14 wlb2 cs14 vc14 vdd vss lovage_bitcell
xr2c15 bl15 blb15 wlb2 cs15 vc15 vdd vss lovage_bitcell

* row 3
xr3c0 bl0 blb0 wlb3 cs0 vc0 vdd vss lovage_bitcell
xr3c1 bl1 blb1 wlb3 cs1 vc1 vdd vss lovage_bitcell
xr3c2 bl2 blb2 wlb3 cs2 vc2 vdd vss lovage_bitcell
xr3c3 bl3 blb3 wlb3 cs3 vc3 vdd vss lovage_bitcell
xr3c4 bl4 blb4 wlb3 cs4 vc4 vdd vss lovage_bitcell
xr3c5 bl5 blb5 wlb3 cs5 vc5 vdd vss lovage_bitcell
xr3c6 bl6 blb6 wlb3 cs6 vc6 vdd vss lovage_bitcell
xr3c7 bl7 blb7 wlb3 cs7 vc7 vdd vss lovage_bitcell
xr3c8 bl8 blb8 wlb3 cs8 vc8 vdd vss lovage_bitcell
xr3c9 bl9 blb9 wlb3 cs9 vc9 vdd vss lovage_bitcell
xr3c10 bl10 blb10 wlb3 cs10 vc10 vdd vss lovage_bitcell
xr3c11 bl11 blb11 wlb3 cs11 vc11 vdd vss lovage_bitcell
xr3c12 bl12 blb12 wlb3 cs12 vc12 vdd vss lovage_bitcell
xr3c13 bl13 blb13 wlb3 cs13 vc13 vdd vss lovage_bitcell
xr3c14 bl14 blb14 wlb3 cs14 vc14 vdd vss lovage_bitcell
xr3c15 bl15 blb15 wlb3 cs15 vc15 vdd vss lovage_bitcell

* row 4
xr4c0 bl0 blb0 wlb4 cs0 vc0 vdd vss lovage_bitcell
xr4c1 bl1 blb1 wlb4 cs1 vc1 vdd vss lovage_bitcell
xr4c2 bl2 blb2 wlb4 cs2 vc2 vdd vss lovage_bitcell
xr4c3 bl3 blb3 wlb4 cs3 vc3 vdd vss lovage_bitcell
xr4c4 bl4 blb4 wlb4 cs4 vc4 vdd vss lovage_bitcell
xr4c5 bl5 blb5 wlb4 cs5 vc5 vdd vss lovage_bitcell
xr4c6 bl6 blb6 wlb4 cs6 vc6 vdd vss lovage_bitcell
xr4c7 bl7 blb7 wlb4 cs7 vc7 vdd vss lovage_bitcell
xr4c8 bl8 blb8 wlb4 cs8 vc8 vdd vss lovage_bitcell
xr4c9 bl9 blb9 wlb4 cs9 vc9 vdd vss lovage_bitcell
xr4c10 bl10 blb10 wlb4 cs10 vc10 vdd vss lovage_bitcell
xr4c11 bl11 blb11 wlb4 cs11 vc11 vdd vss lovage_bitcell
xr4c12 bl12 blb12 wlb4 cs12 vc12 vdd vss lovage_bitcell
xr4c13 bl13 blb13 wlb4 cs13 vc13 vdd vss lovage_bitcell
xr4c14 bl14 blb14 wlb4 cs14 vc14 vdd vss lovage_bitcell
xr4c15 bl15 blb15 wlb4 cs15 vc15 vdd vss lovage_bitcell

* row 5
xr5c0 bl0 blb0 wlb5 cs0 vc0 vdd vss lovage_bitcell
xr5c1 bl1 blb1 wlb5 cs1 vc1 vdd vss lovage_bitcell
xr5c2 bl2 blb2 wlb5 cs2 vc2 vdd vss lovage_bitcell
xr5c3 bl3 blb3 wlb5 cs3 vc3 vdd vss lovage_bitcell
xr5c4 bl4 blb4 wlb5 cs4 vc4 vdd vss lovage_bitcell
xr5c5 bl5 blb5 wlb5 cs5 vc5 vdd vss lovage_bitcell
xr5c6 bl6 blb6 wlb5 cs6 vc6 vdd vss lovage_bitcell
xr5c7 bl7 blb7 wlb5 cs7 vc7 vdd vss lovage_bitcell
xr5c8 bl8 blb8 wlb5 cs8 vc8 vdd vss lovage_bitcell
xr5c9 bl9 blb9 wlb5 cs9 vc9 vdd vss lovage_bitcell
xr5c10 bl10 blb10 wlb5 cs10 vc10 vdd vss lovage_bitcell
xr5c11 bl11 blb11 wlb5 cs11 vc11 vdd vss lovage_bitcell
xr5c12 bl12 blb12 wlb5 cs12 vc12 vdd vss lovage_bitcell
xr5c13 bl13 blb13 wlb5 cs13 vc13 vdd vss lovage_bitcell
xr5c14 bl14 blb14 wlb5 cs14 vc14 vdd vss lovage_bitcell
xr5c15 bl15 blb15 wlb5 cs15 vc15 vdd vss lovage_bitcell

* row 6
xr6c0 bl0 blb0 wlb6 cs0 vc0 vdd vss lovage_bitcell
xr6c1 bl1 blb1 wlb6 cs1 vc1 vdd vss lovage_bitcell
xr6c2 bl2 blb2 wlb6 cs2 vc2 vdd vss lovage_bitcell
xr6c3 bl3 blb3 wlb6 cs3 vc3 vdd vss lovage_bitcell
xr6c4 bl4 blb4 wlb6 cs4 vc4 vdd vss lovage_bitcell
xr6c5 bl5 blb5 wlb6 cs5 vc5 vdd vss lovage_bitcell
xr6c6 bl6 blb6 wlb6 cs6 vc6 vdd vss lovage_bitcell
xr6c7 bl7 blb7 wlb6 cs7 vc7 vdd vss lovage_bitcell
xr6c8 bl8 blb8 wlb6 cs8 vc8 vdd vss lovage_bitcell
xr6c9 bl9 blb9 wlb6 cs9 vc9 vdd vss lovage_bitcell
xr6c10 bl10 blb10 wlb6 cs10 vc10 vdd vss lovage_bitcell
xr6c11 bl11 blb11 wlb6 cs11 vc11 vdd vss lovage_bitcell
xr6c12 bl12 blb12 wlb6 cs12 vc12 vdd vss lovage_bitcell
xr6c13 bl13 blb13 wlb6 cs13 vc13 vdd vss lovage_bitcell
xr6c14 bl14 blb14 wlb6 cs14 vc14 vdd vss lovage_bitcell
xr6c15 bl15 blb15 wlb6 cs15 vc15 vdd vss lovage_bitcell

* row 7
xr7c0 bl0 blb0 wlb7 cs0 vc0 vdd vss lovage_bitcell
xr7c1 bl1 blb1 wlb7 cs1 vc1 vdd vss lovage_bitcell
xr7c2 bl2 blb2 wlb7 cs2 vc2 vdd vss lovage_bitcell
xr7c3 bl3 blb3 wlb7 cs3 vc3 vdd vss lovage_bitcell
xr7c4 bl4 blb4 wlb7 cs4 vc4 vdd vss lovage_bitcell
xr7c5 bl5 blb5 wlb7 cs5 vc5 vdd vss lovage_bitcell
xr7c6 bl6 blb6 wlb7 cs6 vc6 vdd vss lovage_bitcell
xr7c7 bl7 blb7 wlb7 cs7 vc7 vdd vss lovage_bitcell
xr7c8 bl8 blb8 wlb7 cs8 vc8 vdd vss lovage_bitcell
xr7c9 bl9 blb9 wlb7 cs9 vc9 vdd vss lovage_bitcell
xr7c10 bl10 blb10 wlb7 cs10 vc10 vdd vss lovage_bitcell
xr7c11 bl11 blb11 wlb7 cs11 vc11 vdd vss lovage_bitcell
xr7c12 bl12 blb12 wlb7 cs12 vc12 vdd vss lovage_bitcell
xr7c13 bl13 blb13 wlb7 cs13 vc13 vdd vss lovage_bitcell
xr7c14 bl14 blb14 wlb7 cs14 vc14 vdd vss lovage_bitcell
xr7c15 bl15 blb15 wlb7 cs15 vc15 vdd vss lovage_bitcell

* row 8
xr8c0 bl0 blb0 wlb8 cs0 vc0 vdd vss lovage_bitcell
xr8c1 bl1 blb1 wlb8 cs1 vc1 vdd vss lovage_bitcell
xr8c2 bl2 blb2 wlb8 cs2 vc2 vdd vss lovage_bitcell
xr8c3 bl3 blb3 wlb8 cs3 vc3 vdd vss lovage_bitcell
xr8c4 bl4 blb4 wlb8 cs4 vc4 vdd vss lovage_bitcell
xr8c5 bl5 blb5 wlb8 cs5 vc5 vdd vss lovage_bitcell
xr8c6 bl6 blb6 wlb8 cs6 vc6 vdd vss lovage_bitcell
xr8c7 bl7 blb7 wlb8 cs7 vc7 vdd vss lovage_bitcell
xr8c8 bl8 blb8 wlb8 cs8 vc8 vdd vss lovage_bitcell
xr8c9 bl9 blb9 wlb8 cs9 vc9 vdd vss lovage_bitcell
xr8c10 bl10 blb10 wlb8 cs10 vc10 vdd vss lovage_bitcell
xr8c11 bl11 blb11 wlb8 cs11 vc11 vdd vss lovage_bitcell
xr8c12 bl12 blb12 wlb8 cs12 vc12 vdd vss lovage_bitcell
xr8c13 bl13 blb13 wlb8 cs13 vc13 vdd vss lovage_bitcell
xr8c14 bl14 blb14 wlb8 cs14 vc14 vdd vss lovage_bitcell
xr8c15 bl15 blb15 wlb8 cs15 vc15 vdd vss lovage_bitcell

* row 9
xr9c0 bl0 blb0 wlb9 cs0 vc0 vdd vss lovage_bitcell
xr9c1 bl1 blb1 wlb9 cs1 vc1 vdd vss lovage_bitcell
xr9c2 bl2 blb2 wlb9 cs2 vc2 vdd vss lovage_bitcell
xr9c3 bl3 blb3 wlb9 cs3 vc3 vdd vss lovage_bitcell
xr9c4 bl4 blb4 wlb9 cs4 vc4 vdd vss lovage_bitcell
xr9c5 bl5 blb5 wlb9 cs5 vc5 vdd vss lovage_bitcell
xr9c6 bl6 blb6 wlb9 cs6 vc6 vdd vss lovage_bitcell
xr9c7 bl7 blb7 wlb9 cs7 vc7 vdd vss lovage_bitcell
xr9c8 bl8 blb8 wlb9 cs8 vc8 vdd vss lovage_bitcell
xr9c9 bl9 blb9 wlb9 cs9 vc9 vdd vss lovage_bitcell
xr9c10 bl10 blb10 wlb9 cs10 vc10 vdd vss lovage_bitcell
xr9c11 bl11 blb11 wlb9 cs11 vc11 vdd vss lovage_bitcell
xr9c12 bl12 blb12 wlb9 cs12 vc12 vdd vss lovage_bitcell
xr9c13 bl13 blb13 wlb9 cs13 vc13 vdd vss lovage_bitcell
xr9c14 bl14 blb14 wlb9 cs14 vc14 vdd vss lovage_bitcell
xr9c15 bl15 blb15 wlb9 cs15 vc15 vdd vss lovage_bitcell

* row 10
xr10c0 bl0 blb0 wlb10 cs0 vc0 vdd vss lovage_bitcell
xr10c1 bl1 blb1 wlb10 cs1 vc1 vdd vss lovage_bitcell
xr10c2 bl2 blb2 wlb10 cs2 vc2 vdd vss lovage_bitcell
xr10c3 bl3 blb3 wlb10 cs3 vc3 vdd vss lovage_bitcell
xr10c4 bl4 blb4 wlb10 cs4 vc4 vdd vss lovage_bitcell
xr10c5 bl5 blb5 wlb10 cs5 vc5 vdd vss lovage_bitcell
xr10c6 bl6 blb6 wlb10 cs6 vc6 vdd vss lovage_bitcell
xr10c7 bl7 blb7 wlb10 cs7 vc7 vdd vss lovage_bitcell
xr10c8 bl8 blb8 wlb10 cs8 vc8 vdd vss lovage_bitcell
xr10c9 bl9 blb9 wlb10 cs9 vc9 vdd vss lovage_bitcell
xr10c10 bl10 blb10 wlb10 cs10 vc10 vdd vss lovage_bitcell
xr10c11 bl11 blb11 wlb10 cs11 vc11 vdd vss lovage_bitcell
xr10c12 bl12 blb12 wlb10 cs12 vc12 vdd vss lovage_bitcell
xr10c13 bl13 blb13 wlb10 cs13 vc13 vdd vss lovage_bitcell
xr10c14 bl14 blb14 wlb10 cs14 vc14 vdd vss lovage_bitcell
xr10c15 bl15 blb15 wlb10 cs15 vc15 vdd vss lovage_bitcell

* row 11
xr11c0 bl0 blb0 wlb11 cs0 vc0 vdd vss lovage_bitcell
xr11c1 bl1 blb1 wlb11 cs1 vc1 vdd vss lovage_bitcell
xr11c2 bl2 blb2 wlb11 cs2 vc2 vdd vss lovage_bitcell
xr11c3 bl3 blb3 wlb11 cs3 vc3 vdd vss lovage_bitcell
xr11c4 bl4 blb4 wlb11 cs4 vc4 vdd vss lovage_bitcell
xr11c5 bl5 blb5 wlb11 cs5 vc5 vdd vss lovage_bitcell
xr11c6 bl6 blb6 wlb11 cs6 vc6 vdd vss lovage_bitcell
xr11c7 bl7 blb7 wlb11 cs7 vc7 vdd vss lovage_bitcell
xr11c8 bl8 blb8 wlb11 cs8 vc8 vdd vss lovage_bitcell
xr11c9 bl9 blb9 wlb11 cs9 vc9 vdd vss lovage_bitcell
xr11c10 bl10 blb10 wlb11 cs10 vc10 vdd vss lovage_bitcell
xr11c11 bl11 blb11 wlb11 cs11 vc11 vdd vss lovage_bitcell
xr11c12 bl12 blb12 wlb11 cs12 vc12 vdd vss lovage_bitcell
xr11c13 bl13 blb13 wlb11 cs13 vc13 vdd vss lovage_bitcell
xr11c14 bl14 blb14 wlb11 cs14 vc14 vdd vss lovage_bitcell
xr11c15 bl15 blb15 wlb11 cs15 vc15 vdd vss lovage_bitcell

* row 12
xr12c0 bl0 blb0 wlb12 cs0 vc0 vdd vss lovage_bitcell
xr12c1 bl1 blb1 wlb12 cs1 vc1 vdd vss lovage_bitcell
xr12c2 bl2 blb2 wlb12 cs2 vc2 vdd vss lovage_bitcell
xr12c3 bl3 blb3 wlb12 cs3 vc3 vdd vss lovage_bitcell
xr12c4 bl4 blb4 wlb12 cs4 vc4 vdd vss lovage_bitcell
xr12c5 bl5 blb5 wlb12 cs5 vc5 vdd vss lovage_bitcell
xr12c6 bl6 blb6 wlb12 cs6 vc6 vdd vss lovage_bitcell
xr12c7 bl7 blb7 wlb12 cs7 vc7 vdd vss lovage_bitcell
xr12c8 bl8 blb8 wlb12 cs8 vc8 vdd vss lovage_bitcell
xr12c9 bl9 blb9 wlb12 cs9 vc9 vdd vss lovage_bitcell
xr12c10 bl10 blb10 wlb12 cs10 vc10 vdd vss lovage_bitcell
xr12c11 bl11 blb11 wlb12 cs11 vc11 vdd vss lovage_bitcell
xr12c12 bl12 blb12 wlb12 cs12 vc12 vdd vss lovage_bitcell
xr12c13 bl13 blb13 wlb12 cs13 vc13 vdd vss lovage_bitcell
xr12c14 bl14 blb14 wlb12 cs14 vc14 vdd vss lovage_bitcell
xr12c15 bl15 blb15 wlb12 cs15 vc15 vdd vss lovage_bitcell

* row 13
xr13c0 bl0 blb0 wlb13 cs0 vc0 vdd vss lovage_bitcell
xr13c1 bl1 blb1 wlb13 cs1 vc1 vdd vss lovage_bitcell
xr13c2 bl2 blb2 wlb13 cs2 vc2 vdd vss lovage_bitcell
xr13c3 bl3 blb3 wlb13 cs3 vc3 vdd vss lovage_bitcell
xr13c4 bl4 blb4 wlb13 cs4 vc4 vdd vss lovage_bitcell
xr13c5 bl5 blb5 wlb13 cs5 vc5 vdd vss lovage_bitcell
xr13c6 bl6 blb6 wlb13 cs6 vc6 vdd vss lovage_bitcell
xr13c7 bl7 blb7 wlb13 cs7 vc7 vdd vss lovage_bitcell
xr13c8 bl8 blb8 wlb13 cs8 vc8 vdd vss lovage_bitcell
xr13c9 bl9 blb9 wlb13 cs9 vc9 vdd vss lovage_bitcell
xr13c10 bl10 blb10 wlb13 cs10 vc10 vdd vss lovage_bitcell
xr13c11 bl11 blb11 wlb13 cs11 vc11 vdd vss lovage_bitcell
xr13c12 bl12 blb12 wlb13 cs12 vc12 vdd vss lovage_bitcell
xr13c13 bl13 blb13 wlb13 cs13 vc13 vdd vss lovage_bitcell
xr13c14 bl14 blb14 wlb13 cs14 vc14 vdd vss lovage_bitcell
xr13c15 bl15 blb15 wlb13 cs15 vc15 vdd vss lovage_bitcell

* row 14
xr14c0 bl0 blb0 wlb14 cs0 vc0 vdd vss lovage_bitcell
xr14c1 bl1 blb1 wlb14 cs1 vc1 vdd vss lovage_bitcell
xr14c2 bl2 blb2 wlb14 cs2 vc2 vdd vss lovage_bitcell
xr14c3 bl3 blb3 wlb14 cs3 vc3 vdd vss lovage_bitcell
xr14c4 bl4 blb4 wlb14 cs4 vc4 vdd vss lovage_bitcell
xr14c5 bl5 blb5 wlb14 cs5 vc5 vdd vss lovage_bitcell
xr14c6 bl6 blb6 wlb14 cs6 vc6 vdd vss lovage_bitcell
xr14c7 bl7 blb7 wlb14 cs7 vc7 vdd vss lovage_bitcell
xr14c8 bl8 blb8 wlb14 cs8 vc8 vdd vss lovage_bitcell
xr14c9 bl9 blb9 wlb14 cs9 vc9 vdd vss lovage_bitcell
xr14c10 bl10 blb10 wlb14 cs10 vc10 vdd vss lovage_bitcell
xr14c11 bl11 blb11 wlb14 cs11 vc11 vdd vss lovage_bitcell
xr14c12 bl12 blb12 wlb14 cs12 vc12 vdd vss lovage_bitcell
xr14c13 bl13 blb13 wlb14 cs13 vc13 vdd vss lovage_bitcell
xr14c14 bl14 blb14 wlb14 cs14 vc14 vdd vss lovage_bitcell
xr14c15 bl15 blb15 wlb14 cs15 vc15 vdd vss lovage_bitcell

* row 15
xr15c0 bl0 blb0 wlb15 cs0 vc0 vdd vss lovage_bitcell
xr15c1 bl1 blb1 wlb15 cs1 vc1 vdd vss lovage_bitcell
xr15c2 bl2 blb2 wlb15 cs2 vc2 vdd vss lovage_bitcell
xr15c3 bl3 blb3 wlb15 cs3 vc3 vdd vss lovage_bitcell
xr15c4 bl4 blb4 wlb15 cs4 vc4 vdd vss lovage_bitcell
xr15c5 bl5 blb5 wlb15 cs5 vc5 vdd vss lovage_bitcell
xr15c6 bl6 blb6 wlb15 cs6 vc6 vdd vss lovage_bitcell
xr15c7 bl7 blb7 wlb15 cs7 vc7 vdd vss lovage_bitcell
xr15c8 bl8 blb8 wlb15 cs8 vc8 vdd vss lovage_bitcell
xr15c9 bl9 blb9 wlb15 cs9 vc9 vdd vss lovage_bitcell
xr15c10 bl10 blb10 wlb15 cs10 vc10 vdd vss lovage_bitcell
xr15c11 bl11 blb11 wlb15 cs11 vc11 vdd vss lovage_bitcell
xr15c12 bl12 blb12 wlb15 cs12 vc12 vdd vss lovage_bitcell
xr15c13 bl13 blb13 wlb15 cs13 vc13 vdd vss lovage_bitcell
xr15c14 bl14 blb14 wlb15 cs14 vc14 vdd vss lovage_bitcell
xr15c15 bl15 blb15 wlb15 cs15 vc15 vdd vss lovage_bitcell

* column wires
cbl0 bl0 vss 8.2f
cblb0 blb0 vss 8.2f
ccs0 cs0 vss 8.2f
cvc0 vc0 vss 8.2f
ccsbl0 cs0 bl0 4.92f
cvcblb0 vc0 blb0 4.92f
cbl1 bl1 vss 8.2f
cblb1 blb1 vss 8.2f
ccs1 cs1 vss 8.2f
cvc1 vc1 vss 8.2f
ccsbl1 cs1 bl1 4.92f
cvcblb1 vc1 blb1 4.92f
cbl2 bl2 vss 8.2f
cblb2 blb2 vss 8.2f
ccs2 cs2 vss 8.2f
cvc2 vc2 vss 8.2f
ccsbl2 cs2 bl2 4.92f
cvcblb2 vc2 blb2 4.92f
cbl3 bl3 vss 8.2f
cblb3 blb3 vss 8.2f
ccs3 cs3 vss 8.2f
cvc3 vc3 vss 8.2f
ccsbl3 cs3 bl3 4.92f
cvcblb3 vc3 blb3 4.92f
cbl4 bl4 vss 8.2f
cblb4 blb4 vss 8.2f
ccs4 cs4 vss 8.2f
cvc4 vc4 vss 8.2f
ccsbl4 cs4 bl4 4.92f
cvcblb4 vc4 blb4 4.92f
cbl5 bl5 vss 8.2f
cblb5 blb5 vss 8.2f
ccs5 cs5 vss 8.2f
cvc5 vc5 vss 8.2f
ccsbl5 cs5 bl5 4.92f
cvcblb5 vc5 blb5 4.92f
cbl6 bl6 vss 8.2f
cblb6 blb6 vss 8.2f
ccs6 cs6 vss 8.2f
cvc6 vc6 vss 8.2f
ccsbl6 cs6 bl6 4.92f
cvcblb6 vc6 blb6 4.92f
cbl7 bl7 vss 8.2f
cblb7 blb7 vss 8.2f
ccs7 cs7 vss 8.2f
cvc7 vc7 vss 8.2f
ccsbl7 cs7 bl7 4.92f
cvcblb7 vc7 blb7 4.92f
cbl8 bl8 vss 8.2f
cblb8 blb8 vss 8.2f
ccs8 cs8 vss 8.2f
cvc8 vc8 vss 8.2f
ccsbl8 cs8 bl8 4.92f
cvcblb8 vc8 blb8 4.92f
cbl9 bl9 vss 8.2f
cblb9 blb9 vss 8.2f
ccs9 cs9 vss 8.2f
cvc9 vc9 vss 8.2f
ccsbl9 cs9 bl9 4.92f
cvcblb9 vc9 blb9 4.92f
cbl10 bl10 vss 8.2f
cblb10 blb10 vss 8.2f
ccs10 cs10 vss 8.2f
cvc10 vc10 vss 8.2f
ccsbl10 cs10 bl10 4.92f
cvcblb10 vc10 blb10 4.92f
cbl11 bl11 vss 8.2f
cblb11 blb11 vss 8.2f
ccs11 cs11 vss 8.2f
cvc11 vc11 vss 8.2f
ccsbl11 cs11 bl11 4.92f
cvcblb11 vc11 blb11 4.92f
cbl12 bl12 vss 8.2f
cblb12 blb12 vss 8.2f
ccs12 cs12 vss 8.2f
cvc12 vc12 vss 8.2f
ccsbl12 cs12 bl12 4.92f
cvcblb12 vc12 blb12 4.92f
cbl13 bl13 vss 8.2f
cblb13 blb13 vss 8.2f
ccs13 cs13 vss 8.2f
cvc13 vc13 vss 8.2f
ccsbl13 cs13 bl13 4.92f
cvcblb13 vc13 blb13 4.92f
cbl14 bl14 vss 8.2f
cblb14 blb14 vss 8.2f
ccs14 cs14 vss 8.2f
cvc14 vc14 vss 8.2f
ccsbl14 cs14 bl14 4.92f
cvcblb14 vc14 blb14 4.92f
cbl15 bl15 vss 8.2f
cblb15 blb15 vss 8.2f
ccs15 cs15 vss 8.2f
cvc15 vc15 vss 8.2f
ccsbl15 cs15 bl15 4.92f
cvcblb15 vc15 blb15 4.92f

* word lines
cwlb0 wlb0 vss 14.08f
cwlb1 wlb1 vss 14.08f
cwlb2 wlb2 vss 14.08f
cwlb3 wlb3 vss 14.08f
cwlb4 wlb4 vss 14.08f
cwlb5 wlb5 vss 14.08f
cwlb6 wlb6 vss 14.08f
cwlb7 wlb7 vss 14.08f
cwlb8 wlb8 vss 14.08f
cwlb9 wlb9 vss 14.08f
cwlb10 wlb10 vss 14.08f
cwlb11 wlb11 vss 14.08f
cwlb12 wlb12 vss 14.08f
cwlb13 wlb13 vss 14.08f
cwlb14 wlb14 vss 14.08f
cwlb15 wlb15 vss 14.08f

.ends lovage_array
