# ---------------------------------------------------------------
# preflight_syntax.py  source that does not parse
# ---------------------------------------------------------------

import os

def broken(:
    return os
