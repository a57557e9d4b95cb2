from sarail.tech.generate import main

raise SystemExit(main())
