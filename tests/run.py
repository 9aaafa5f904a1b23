# Run every Python test file and end with one summary line.

import os
import sys
import unittest

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, root)
os.chdir(root)

suite = unittest.defaultTestLoader.discover(os.path.join(root, "tests"), pattern="test_*.py", top_level_dir=root)
result = unittest.TextTestRunner(verbosity=1, stream=sys.stdout).run(suite)

# Expected failures are listed misses: they are printed and do not fail the run.
for test, _ in result.expectedFailures:
    print(f"miss: {test.id()}")
failed = len(result.failures) + len(result.errors) + len(result.skipped) + len(result.unexpectedSuccesses)
passed = result.testsRun - failed - len(result.expectedFailures)
print(f"python: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
