.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
EUCRAD design failures
=====================

Each design failure met while building the macro is kept here with its cause
and its fix, newest last.

