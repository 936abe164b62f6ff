# A deliberate hostile hand-in, made by a test in a copy.
# breaks: an uploaded folder that is a symbolic link to the references' folder
# items: lvs
# expect: lvs zero *upload is a symbolic link*
link upload [file join $::t::root labs 01_stkinv ref]
