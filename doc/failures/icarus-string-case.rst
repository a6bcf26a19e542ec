Parameter file read as unknown keys
===================================

The pump model first read its parameter file with a ``case`` statement on the key string.
Icarus compared the string with each label as a vector of another width and matched none, so every line went to the default branch.
The model now tests the key with a chain of ``if`` and ``==``, which Icarus compares as strings, and still stops on an unknown key.
Icarus also could not pass a string parameter from the loop down to the pump model, so every loop run has its own folder with its own ``pump.par``.
