# -----------------------------------------------------------------------------
# conftest.py  Paths and generated cases shared by the measurement tests
# -----------------------------------------------------------------------------

import atexit
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_cases  # noqa: E402

# The self-made cases are typed out by tests/cases/make_cases.py into a
# folder that lives for this pytest run only.
CASES = tempfile.mkdtemp(prefix="kimos_cases_")
atexit.register(shutil.rmtree, CASES, True)
make_cases.write_all(CASES)
os.environ["KIMOS_CASES"] = CASES
