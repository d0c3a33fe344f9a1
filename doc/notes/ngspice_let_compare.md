# A comparison in a let line is a redirection

In the control language, `let q_b = q_b > 0.6` writes the vector q_b to a file named 0.6 and leaves q_b as it was; `<` likewise reads a file. Only `if` and `while` take `<` and `>` as comparisons. The step benches' decisions stayed at their raw voltages, and no bisection moved the right way. The let lines now use `gt` and `lt` with the right-hand side in parentheses.
