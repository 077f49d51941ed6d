* ------------------------------------------------------------------------------
* phase_load.spice  mixer switch-gate load of one output phase
* ------------------------------------------------------------------------------
* Two 10/0.13 um switch NMOS with source and drain tied, 25 ohm to the switch
* bias, as the mixer quad's gates. 35 fF: 20 fF of wiring to the mixer and the
* 15 fF that spice/afe_wires.spice puts at each output, as in the model's
* filter deck.
.subckt phase_load g vsw
xsw1   ds g ds 0 sg13_lv_nmos w=10u l=0.13u ng=1
xsw2   ds g ds 0 sg13_lv_nmos w=10u l=0.13u ng=1
rds    ds vsw   25
cwire  g  0     35f
.ends phase_load
