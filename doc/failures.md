# Design failures

Each entry gives what failed, the run that showed it, its cause and the fix.
