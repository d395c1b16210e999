# Serializer testbench voided its own failing run

The serializer testbench ended with `quit 1` when it counted an error. signoff treats a non-zero ngspice exit as a void run, so a timing failure showed up as a broken bench rather than as a failed row, and none of the margins of that run were kept. The deck now prints every figure, adds `errors` (stream errors plus failed edge and crossing checks), `setup_min_ps` and `hold_min_ps`, and always exits normally, so the rows serializer_errors, serializer_setup and serializer_hold judge it. The same change showed that a `.csparam` value reaches the control script as a scalar, which cannot be indexed with `[0]`.
