# Fault builds racing in the kit's PCell library

With more sign-off jobs, the two planted faults that rebuild txout ran `make gds` at the same moment, in their own copies of the project. One build failed with a missing /tmp/via_stack_code_pre.py. The kit's PCell library writes that preprocessed module under a fixed name in the temporary folder and deletes it after loading, so one KLayout removed the file that the other was about to read.

`make gds` now sets TMPDIR to build/gds/tmp of its own project copy, so concurrent builds never share the file. `signoff run signoff/txout.toml` then caught both of its faults, and the next clean-clone CI run built all three fault copies without error.
