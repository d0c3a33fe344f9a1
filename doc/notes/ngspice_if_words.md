# Word comparisons in an if run together

A step bench tested `if vecmax((v(done) gt 0.6) * (time lt q_read)) > 0.5`. ngspice joined `time lt q_read` into one name, warned that a vector "timeltq_read" was not available, which signoff counts as an error, and took the condition as false, so no done was measured. An `if` reads `<`, `>` and `=` between plain expressions only. The benches now compute such a flag with `let`, where `gt` and `lt` work element by element, and test the flag in the `if`.
