Design failures
===============

Each entry gives a failure met while the circuits were built, its cause and the fix.

