Design failures
===============

Each note gives a failure met while the design was brought up, its cause and its fix.

