* a parameter card with round values, for the model's own tests
.model rx_channel_card rx_channel
+ c_in=8e-12
+ c_f=3e-13
+ f_lna_low=250000
+ f_lna_high=90000000
+ g_code0=2
+ g_code1=2.5
+ g_code2=3.2
+ g_code3=4
+ g_code4=5
+ g_code5=6.3
+ g_code6=8
+ g_code7=10
+ f_tgc=35000000
+ g_buf=0.98
+ v_mid=0.45
+ v_sw=0.4
+ n_clip=3
+ r_out=160
+ e_n=5e-09
+ f_corner=500000
