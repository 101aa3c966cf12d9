# adder3 on cibra_tt_025C_1v80: the worst path in OpenSTA

`tests/cases/adder3.v` (`assign {cout, s} = a + b + cin;`) mapped by Yosys (synth, abc -liberty) onto the project's Liberty `liberty/cibra_tt_025C_1v80.lib` only: 6 cibra_inv_1, 9 cibra_nand2_1, 12 cibra_nor2_1. Timed by OpenSTA under the spec's SDC (input transition, load, no derate); the worst arrival over both output edges, with its path:

```
Startpoint: b[0] (input port clocked by vclk)
Endpoint: s[2] (output port clocked by vclk)
Path Group: vclk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock vclk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 v input external delay
   0.004603    0.100000    0.000000    0.000000 v b[0] (in)
               0.100000    0.000000    0.000000 v _23_/B (cibra_nand2_1)
   0.003582    0.056931    0.078658    0.078658 ^ _23_/Y (cibra_nand2_1)
               0.056931    0.000000    0.078658 ^ _24_/A (cibra_inv_1)
   0.002720    0.026558    0.040015    0.118673 v _24_/Y (cibra_inv_1)
               0.026558    0.000000    0.118673 v _26_/A (cibra_nor2_1)
   0.004721    0.053822    0.048896    0.167569 ^ _26_/Y (cibra_nor2_1)
               0.053822    0.000000    0.167569 ^ _27_/A (cibra_nand2_1)
   0.003609    0.037509    0.045300    0.212869 v _27_/Y (cibra_nand2_1)
               0.037509    0.000000    0.212869 v _28_/A (cibra_nand2_1)
   0.004721    0.058833    0.055276    0.268145 ^ _28_/Y (cibra_nand2_1)
               0.058833    0.000000    0.268145 ^ _33_/A (cibra_nand2_1)
   0.003609    0.034423    0.046876    0.315021 v _33_/Y (cibra_nand2_1)
               0.034423    0.000000    0.315021 v _34_/A (cibra_nand2_1)
   0.004721    0.058833    0.054140    0.369160 ^ _34_/Y (cibra_nand2_1)
               0.058833    0.000000    0.369160 ^ _39_/A (cibra_nand2_1)
   0.003609    0.034423    0.046876    0.416036 v _39_/Y (cibra_nand2_1)
               0.034423    0.000000    0.416036 v _41_/A (cibra_inv_1)
   0.002720    0.031398    0.037644    0.453681 ^ _41_/Y (cibra_inv_1)
               0.031398    0.000000    0.453681 ^ _43_/A (cibra_nor2_1)
   0.010000    0.083992    0.076988    0.530668 v _43_/Y (cibra_nor2_1)
               0.083992    0.000000    0.530668 v s[2] (out)
                                       0.530668   data arrival time

               0.000000   10.000000   10.000000   clock vclk (rise edge)
                           0.000000   10.000000   clock network delay (ideal)
                           0.000000   10.000000   clock reconvergence pessimism
                           0.000000   10.000000   output external delay
                                      10.000000   data required time
---------------------------------------------------------------------------------------
                                      10.000000   data required time
                                      -0.530668   data arrival time
---------------------------------------------------------------------------------------
                                       9.469333   slack (MET)
```

Made by `./cibra study`.
