import sys

from celvo.cli import main

sys.exit(main())
