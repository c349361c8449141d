Test case left out of the repository
====================================

**Failed.** The first clean-clone CI run failed one unit test: its input file was
missing.

**Cause.** The truncated raw-file case was named with the .raw extension, which
.gitignore keeps out of the repository.

**Fix.** The case is tests/cases/truncated_raw.txt.
