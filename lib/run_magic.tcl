# Runs the script named in MAGIC_SCRIPT and exits non-zero on any error, which
# Magic in batch would otherwise print and ignore.
if {[catch {source $env(MAGIC_SCRIPT)} message]} {
    puts stderr "$env(MAGIC_SCRIPT): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
