Two layout builds removing each other's files
=============================================

The cb_tenth fault's build (`make layout` in a copy of the project) failed with 'No such file or directory: /tmp/via_stack_code_pre.py' inside the kit's PCell library, while the msb_short build ran beside it. The library writes each preprocessed module under one fixed name in the temporary folder and removes it after import, so two builds at once remove each other's files. layout/kit.py now gives the library a temporary folder of its own for the import and removes it afterwards.
