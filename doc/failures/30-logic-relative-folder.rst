Logic bench failing in a relative run folder
============================================

**Seen.** ``python3 -m farl.logic_bench --out build/scratch/logic1`` stopped
with "iverilog farl_trim_tb exited 255", and the compile log read
"build/scratch/logic1/farl_trim_tb.vvp: No such file or directory" and
"Code generator failure: -1". Under signoff, which passes an absolute
$SIGNOFF_DIR, the same bench ran.

**Cause.** The bench runs iverilog and vvp inside the run folder and named
the compiled image by the folder's path as given. A relative path was then
read from inside that folder, where it does not exist.

**Fix.** The bench resolves the run folder to an absolute path before it
names anything in it. The same run then made its 769 and 60 checks with no
failures (scratch folder build/scratch/logic1).
