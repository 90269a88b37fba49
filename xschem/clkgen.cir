.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b
* pins: clk=in p1=out p1b=out p1e=out p1eb=out p2=out p2b=out

* input buffer
XM1 clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, loads the 50 ohm clock line lightly
XM2 clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice the nmos for equal edges
XM3 clk_buffer clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives one nor input
XM4 clk_buffer clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice the nmos for equal edges

* sampling phase gate
* p2 and the inverted p2b are both sensed at the outputs, so p1 waits for the slower of the two
XM5 sample_gate clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; pulls down at once when clk falls
XM6 sample_gate p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; holds p1 off while p2 is on
XM7 sample_gate p2b_sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; holds p1 off while p2b is on
XM8 sample_stack1 clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stack of three, so four times the nmos
XM9 sample_stack2 p2 sample_stack1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stack of three, so four times the nmos
XM10 sample_gate p2b_sense sample_stack2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stack of three, so four times the nmos

* sampling delay chain
XM11 sample_delay1 sample_gate vss vss sg13_lv_nmos w=0.3u l=1.8u ng=1 m=1 ; long channel sets the gap, 0.83 ns at ff_cold
XM12 sample_delay1 sample_gate vdd vdd sg13_lv_pmos w=0.6u l=1.8u ng=1 m=1 ; long channel sets the gap
XM13 sample_delay2 sample_delay1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; squares the slow edge
XM14 sample_delay2 sample_delay1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; squares the slow edge
XM15 sample_delay3 sample_delay2 vss vss sg13_lv_nmos w=0.3u l=1.8u ng=1 m=1 ; long channel sets the gap
XM16 sample_delay3 sample_delay2 vdd vdd sg13_lv_pmos w=0.6u l=1.8u ng=1 m=1 ; long channel sets the gap
XM17 sample_ready sample_delay3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; squares the slow edge, drives a driver
XM18 sample_ready sample_delay3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; squares the slow edge, drives a driver

* early phase drivers
XM19 p1eb sample_ready vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ; one switch, about 45 fF, 0.1 ns edges at tt
XM20 p1eb sample_ready vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; one switch, about 45 fF, 0.1 ns edges at tt
XM21 sample_ready_n sample_ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; drives a driver
XM22 sample_ready_n sample_ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives a driver
XM23 p1e sample_ready_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ; one switch, about 45 fF, 0.1 ns edges at tt
XM24 p1e sample_ready_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; one switch, about 45 fF, 0.1 ns edges at tt

* bottom-plate lead
XM25 early_n p1e vss vss sg13_lv_nmos w=0.3u l=1.2u ng=1 m=1 ; long channel sets the lead, 0.5 ns at ff_cold
XM26 early_n p1e vdd vdd sg13_lv_pmos w=0.6u l=1.2u ng=1 m=1 ; long channel sets the lead
XM27 early_delay early_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; squares the slow edge
XM28 early_delay early_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; squares the slow edge
XM29 early_bar_n p1eb vss vss sg13_lv_nmos w=0.3u l=1.2u ng=1 m=1 ; long channel sets the lead
XM30 early_bar_n p1eb vdd vdd sg13_lv_pmos w=0.6u l=1.2u ng=1 m=1 ; long channel sets the lead
XM31 early_bar_delay early_bar_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; squares the slow edge
XM32 early_bar_delay early_bar_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; squares the slow edge

* sampling phase drivers
* each gate needs both p1e off and p1eb off before it lets its phase turn off
XM33 p1_drive early_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; nor pull-down, drives a driver
XM34 p1_drive early_bar_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; nor pull-down, drives a driver
XM35 p1_stack early_delay vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; stack of two, so three times the nmos
XM36 p1_drive early_bar_n p1_stack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; stack of two, so three times the nmos
XM37 p1 p1_drive vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM38 p1 p1_drive vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM39 p1b_stack early_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stack of two, so twice the inverter nmos
XM40 p1b_drive early_bar_delay p1b_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; stack of two, so twice the inverter nmos
XM41 p1b_drive early_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; nand pull-up, drives a driver
XM42 p1b_drive early_bar_delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; nand pull-up, drives a driver
XM43 p1b p1b_drive vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM44 p1b p1b_drive vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM45 p1b_sense p1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; feedback sense, light load on p1b
XM46 p1b_sense p1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; feedback sense, light load on p1b

* hold phase gate
* the feedback is taken at p1 and p1b after the whole delay chain, because a tap ahead of the chain
* lets p2 turn on before p1 is off
XM47 hold_gate clk_buffer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; pulls down at once when clk rises
XM48 hold_gate p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; holds p2 off while p1 is on
XM49 hold_gate p1b_sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; holds p2 off while p1b is on
XM50 hold_stack1 clk_buffer vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stack of three, so four times the nmos
XM51 hold_stack2 p1 hold_stack1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stack of three, so four times the nmos
XM52 hold_gate p1b_sense hold_stack2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; stack of three, so four times the nmos

* hold delay chain
XM53 hold_delay1 hold_gate vss vss sg13_lv_nmos w=0.3u l=1.8u ng=1 m=1 ; long channel sets the gap
XM54 hold_delay1 hold_gate vdd vdd sg13_lv_pmos w=0.6u l=1.8u ng=1 m=1 ; long channel sets the gap
XM55 hold_delay2 hold_delay1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; squares the slow edge
XM56 hold_delay2 hold_delay1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; squares the slow edge
XM57 hold_delay3 hold_delay2 vss vss sg13_lv_nmos w=0.3u l=1.8u ng=1 m=1 ; long channel sets the gap
XM58 hold_delay3 hold_delay2 vdd vdd sg13_lv_pmos w=0.6u l=1.8u ng=1 m=1 ; long channel sets the gap
XM59 hold_ready hold_delay3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; squares the slow edge, drives a driver
XM60 hold_ready hold_delay3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; squares the slow edge, drives a driver

* hold phase drivers
XM61 p2b hold_ready vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM62 p2b hold_ready vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM63 hold_ready_n hold_ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; drives a driver
XM64 hold_ready_n hold_ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives a driver
XM65 p2 hold_ready_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM66 p2 hold_ready_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ; two switches, about 90 fF, 0.15 ns edges at tt
XM67 p2b_sense p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; feedback sense, light load on p2b
XM68 p2b_sense p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; feedback sense, light load on p2b

* wire loads
XC1 p1 vss cparasitic c=10f ; estimate, lines across the stage
XC2 p1b vss cparasitic c=10f ; estimate, lines across the stage
XC3 p1e vss cparasitic c=10f ; estimate, lines across the stage
XC4 p1eb vss cparasitic c=10f ; estimate, lines across the stage
XC5 p2 vss cparasitic c=10f ; estimate, lines across the stage
XC6 p2b vss cparasitic c=10f ; estimate, lines across the stage
.ends
