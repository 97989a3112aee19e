# The README's main command failed on a fresh clone

`make sim` stopped with "there is no file build/extracted/jarnic_core.merged.spice" in a clone where nothing had been built. The sim target built the netlists and the Python environment but not the extracted core that signoff/jarnic.toml names for jarnic_core, and CI ran only `make check`, which builds it, so the miss never showed.

## Fix

The sim target depends on `extracted`, and .ci/run runs the README's two commands in order, `make sim` and then `make check`, so that every CI run starts the main job from a fresh clone.
