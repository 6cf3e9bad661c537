# Icarus crashes and misreads in the model

The first Icarus builds of the model crashed with a segmentation fault before
the parameter file was read, or read it wrongly. Verilator ran the same
sources correctly. Five constructs of Icarus 13 were the cause.

| Construct | What Icarus did | Fix in the model |
|---|---|---|
| `return` inside a loop of a function | Crashed vvp | Loops set a result that a single `return` after the loop hands back |
| `continue` in a `while ($fgets(...))` loop | Ran `$fgets` and `$fclose` again on the closed file for every skipped line | Blank and comment lines are skipped with an `if` |
| The string escape `"\r"` | Read it as the letter r, so `vref` split into three fields | Whitespace is compared with character codes |
| A method call on an indexed string (`texts[i].atoreal()`) | Crashed vvp | The element is copied to a string first |
| `case` on a string, and `?:` between two `$sformatf` results | Chose the wrong branch and returned an empty string | `if` and `else` |

Icarus also has no unpacked arrays as function arguments, so the energy
routine keeps the plate-level sequence in its own module. `$sscanf` in
Verilator returns -1 for a line with fewer fields than its format, so fields
are counted by the model's own text functions. The model tests run in both
simulators, so a construct that breaks either one fails `make model-test`.
