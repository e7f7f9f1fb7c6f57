# PFD: dead-zone delay chain

The dead-zone delay was first planned as inverters with two or three stacked rvt devices at l=40n, about 37 ps a stage at ss. A six-stage test chain of them, driven from a pulse source, did not converge at tt and ff, while the same chain with lvt devices or with l=20n stacks ran. The test source had breakpoints, which later proved to trigger similar failures in the pfd bench, so the stack itself may not be the cause.

The chain was changed to single inverters with l=150n devices (41 ps a stage at tt, 58 ps at ss, 29 ps at ff), which use fewer devices and keep the expected corner spread. Seven long stages and a squaring inverter gave a dead zone of 341 ps at tt, so the last long stage was made a minimum inverter, which gives 302 ps.

Note that the long-channel stages carry little gate capacitance, so the wire load sets much of their delay. Doubling the wire loads raises the dead zone by about 23% at ff, 27% at tt and 32% at ss.
