# Model: concurrent builds spoil each other

A build of the model around the real logic failed with "one or more PCH files were found, but
they were invalid" while another bench built the same model at the same time.

## Cause

Every caller builds into the same folder (`build/model/rtl/obj`), and two Verilator runs there
overwrite each other's precompiled headers and objects.

## Fix

The driver takes an exclusive lock on `build/model/<logic>/build.lock` before it checks and
builds the binary, so a second caller waits and then reuses the first one's result. A caller that
does not take the lock can still spoil a build. The folder is then mended by removing its `*.gch`
files and building again.
