# Demonstration code check

`make demo INPUT=0.3` printed `code=667` and then failed with make error 1.
Its check looked for `: code=` right after the bench's name, but the convert
bench prints its idle figures before the code. The first mend, a pattern
that allowed figures before the code, still failed: `signoff sim` names the
bench's parameters after the corner (`convert typical input=0.3: ...`), and
the pattern took the corner as one word. `benches/demo.py` now reads the code
on the line that starts with `convert` and ends its name at the colon, and its
tests hold a line of each form, the one `make demo` really prints among
them. `make demo INPUT=0.3` then ended with `code=667` and exit 0.
