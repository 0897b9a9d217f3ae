Design failures
===============

Each failure met while the design was built, with its cause and its fix.
