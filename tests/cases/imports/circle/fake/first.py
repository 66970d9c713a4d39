# ------------------------------------------------------------------------------
# first.py : imports second, which reaches back through third
# ------------------------------------------------------------------------------

import os

from fake import ROOT, second
