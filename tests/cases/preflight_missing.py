# ---------------------------------------------------------------
# preflight_missing.py  imports of two made-up packages
# ---------------------------------------------------------------

import os

import nomodule_for_test


def late():
    from nomodule_also_for_test.sub import name
    return os, nomodule_for_test, name
