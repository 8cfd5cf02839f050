* Rail ramps of every block on VDDA, for design runs

* Run the sign-off deck as it stands
.include $ROOT/benches/railramp.sp

* Print the device figures
* The sign-off bench reads them in its post step, which blocksim does not have.
.control
shell PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m model.devicelimits read devicelimits.log --deck run.sp --runs 3
.endc
.end
