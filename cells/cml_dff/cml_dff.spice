* cml_dff: CML master-slave D flip-flop (specification cell C3): its schematic, written directly in SPICE, not generated.
* Two C2 latches (cells/cml_latch/cml_latch.spice), device for device the
* same sizes, written out flat: the master (devices ..M) and the slave
* (devices ..S). Latch device Qk is QkM in the master and QkS in the slave.
* Master: transparent while CLK is low (its input-pair clock device Q5M
* has its base on CLK_N), holding while CLK is high; its output QM_P/QM_N
* is the slave's data input.
* Slave: transparent while CLK is high (Q5S on CLK_P), holding while CLK is
* low. Q takes the value D had at the rising edge of CLK (CLK_P - CLK_N
* going positive) and changes only on that edge.
* Each latch has its own tail (Q7M, Q7S: npn13G2 Nx=2, base VB) over its own
* rppd emitter resistor, 1 mA each; VB comes from a 1 mA mirror reference
* (a diode-connected npn13G2 Nx=2 over the same RE, a replica of the tail).
* Loads of 300 ohm give 300 mV single-ended swing at each latch's 1 mA.
* Interface levels (datasheet): D and Q high 0 V, low -0.3 V;
* CLK high -0.85 V, low -1.15 V (one V_BE below the data levels).
* Devices use the element prefixes the kit's LVS reads (Q, R); sub! is the
* substrate, tied to VEE through the one ptap1 RT. A resistor's first node
* is its lower pin in the layout (loads: GND on top; RE: VEE below).
.subckt cml_dff D_P D_N CLK_P CLK_N Q_P Q_N VB GND VEE
* master latch: D -> QM
RL1M QM_N GND sub! rppd w=1u l=0.9u b=0 m=1
RL2M QM_P GND sub! rppd w=1u l=0.9u b=0 m=1
Q1M QM_N D_P EDM sub! npn13G2 le=900n we=70n Nx=1 m=1
Q2M QM_P D_N EDM sub! npn13G2 le=900n we=70n Nx=1 m=1
Q3M QM_N QM_P EHM sub! npn13G2 le=900n we=70n Nx=1 m=1
Q4M QM_P QM_N EHM sub! npn13G2 le=900n we=70n Nx=1 m=1
Q5M EDM CLK_N ETM sub! npn13G2 le=900n we=70n Nx=1 m=1
Q6M EHM CLK_P ETM sub! npn13G2 le=900n we=70n Nx=1 m=1
Q7M ETM VB ESM sub! npn13G2 le=900n we=70n Nx=2 m=1
REM VEE ESM sub! rppd w=1u l=0.5u b=0 m=1
* slave latch: QM -> Q
RL1S Q_N GND sub! rppd w=1u l=0.9u b=0 m=1
RL2S Q_P GND sub! rppd w=1u l=0.9u b=0 m=1
Q1S Q_N QM_P EDS sub! npn13G2 le=900n we=70n Nx=1 m=1
Q2S Q_P QM_N EDS sub! npn13G2 le=900n we=70n Nx=1 m=1
Q3S Q_N Q_P EHS sub! npn13G2 le=900n we=70n Nx=1 m=1
Q4S Q_P Q_N EHS sub! npn13G2 le=900n we=70n Nx=1 m=1
Q5S EDS CLK_P ETS sub! npn13G2 le=900n we=70n Nx=1 m=1
Q6S EHS CLK_N ETS sub! npn13G2 le=900n we=70n Nx=1 m=1
Q7S ETS VB ESS sub! npn13G2 le=900n we=70n Nx=2 m=1
RES VEE ESS sub! rppd w=1u l=0.5u b=0 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends cml_dff
