from nilstar.cli import main

raise SystemExit(main())
