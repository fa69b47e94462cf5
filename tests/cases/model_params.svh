// model parameters of a typical-corner run, for the model eye tests
`define MODEL_RF 2.741369e+03
`define MODEL_C_FB 2.272342e-13
`define MODEL_CLAMP_BETA 4.673216e-02
`define MODEL_CLAMP_VTH 3.311681e-01
`define MODEL_T0 1.065784e+01
`define MODEL_P1 2.977416e+08
`define MODEL_P2 3.086317e+09
`define MODEL_I_D2 5.625650e-04
`define MODEL_I_D4 1.507260e-03
`define MODEL_R 1.079680e-01
`define MODEL_K 6.957240e+00
`define MODEL_DAC_STEP 2.024180e-07
`define MODEL_NOISE_DENSITY 3.335074e-12
`define MODEL_DT 4e-12
`define MODEL_SEED 7
