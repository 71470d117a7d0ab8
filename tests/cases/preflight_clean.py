# ---------------------------------------------------------------
# preflight_clean.py  imports that the preflight accepts
# ---------------------------------------------------------------

from __future__ import annotations

import os.path
import pathlib
import sys

import pytest

import tally.frame
from tally import spice

from . import sibling


def late():
    import json
    return json, os.path, pathlib, sys, pytest, tally.frame, spice, sibling
