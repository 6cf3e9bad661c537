# Sequencer outputs hung the whole-circuit run

The first whole-circuit conversion at the typical corner had simulated less than
1 us after 5 minutes of CPU time, and the signoff run timed out after 30 minutes.
The sequencer then left d_cosim as one 99-bit output port. The Icarus interface
of d_cosim in ngspice 45 passes at most 32 bits a port. A 40-bit test port read
as zeros, and the 99-bit port put ngspice into a busy loop.

The wrapper now sends the same 99 bits out through five ports of at most 22 bits.
ngspice joins the ports in declaration order, MSB first, so the instance line in
the top level still lists the nodes from q[98] down to q[0]. The input stays one
3-bit vector. A 20 us run then took 29 s. Verilator's d_cosim interface reorders
ports, so this wrapper must stay on Icarus.
