# Layout builds clash in the kit's temporary file

In one clean-clone `.ci/run` the bootstrap fault judged through the model was
not caught: the model's sampler run in the fault's copy showed the normal
sampler (0.013 LSB from a line at typical) and SNDR (59.9 dB). Its layout
build had printed a FileNotFoundError for `/tmp/via_stack_code_pre.py` from the
kit's PCell library and written no GDS, yet KLayout exited 0, so the copy kept
the unpatched GDS that it had been made with.

The library preprocesses its via code into a file of a fixed name in the
temporary folder while it loads, and removes it afterwards. The two bootstrap
faults rebuild the layout in their copies at the same time, and one build
removed the file while the other was reading it.

Each layout build now gets a temporary folder of its own (TMPDIR), and the
Makefile removes the old GDS first and fails when the script writes none.
