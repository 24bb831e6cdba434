Design failures
===============

Each entry names what failed, why, and what was changed.

