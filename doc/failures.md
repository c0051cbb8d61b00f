# Design failures

Each entry gives what failed, where it was seen, the cause and the fix.
